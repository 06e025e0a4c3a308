# ---------------------------------------------------------------
# array.tcl: 9T bitcell, replica stack and array layout
# ---------------------------------------------------------------

# Layer plan
# VSS and VDDA run on metal1 rails across the rows and on metal4 along
# the columns, WL and RWL on metal3, BL and BLB on metal2 and RBL on
# metal4. Each leaf cell holds its own well and substrate tap, so the
# array needs no tap cells. Rows are mirrored in pairs to share rails,
# taps and n-well.

set ROWS 16
set COLUMNS 16

# Dummy read stacks on RRBL, from the netlist generator, so that the
# drawing and the netlist that LVS compares it with hold the same count
set generator [open spice/array.py]
if {![regexp -line {^DUMMY_STACKS = ([0-9]+)$} [read $generator] -> DUMMY_STACKS]} {
    puts stderr "array.tcl: no DUMMY_STACKS in spice/array.py"
    exit 1
}
close $generator

# Cell frame, um
set CW 4.50     ;# bitcell width
set CH 4.38     ;# bitcell height, also the row pitch
set RW 12.20    ;# replica9t width
set DX 0.05     ;# offset of the bitcell's devices from its left edge

# Track heights (um, in a cell's own frame)
set Y_RWL 1.425
set Y_WL  2.855

# ---------------------------------------------------------------
# Drawing helpers, all in um
# ---------------------------------------------------------------
proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A square of side s centred on x y
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# li1 to metal1
proc mcon {x y} {
    sq li $x $y 0.17
    sq mcon $x $y 0.17
    sq m1 $x $y 0.29
}

# metal1 to metal2
proc via1 {x y} {
    sq m1 $x $y 0.32
    sq via1 $x $y 0.26
    sq m2 $x $y 0.32
}

# metal2 to metal3
proc via2 {x y} {
    sq m2 $x $y 0.37
    sq via2 $x $y 0.28
    sq m3 $x $y 0.37
}

# metal3 to metal4
proc via3 {x y} {
    sq m3 $x $y 0.38
    sq via3 $x $y 0.32
    sq m4 $x $y 0.38
}

# li1 up to metal4, or to a lower top layer
proc stack {x y top} {
    mcon $x $y
    if {$top in {m2 m3 m4}} { via1 $x $y }
    if {$top in {m3 m4}} { via2 $x $y }
    if {$top eq "m4"} { via3 $x $y }
}

# Poly contact with its li1 pad, centred on x y
proc polycontact {x y} {
    sq poly $x $y 0.33
    sq polycont $x $y 0.17
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# One generated device.  gx is the gate's centre, yb the bottom of its
# diffusion.  The generator puts the device's lower-left corner (poly
# end, or n-well for a pfet) on the box.
proc device {kind w l gx yb topc} {
    if {$kind eq "nfet"} {
        set x0 [expr {$gx - 0.365}]
        set y0 [expr {$yb - 0.13}]
    } else {
        set x0 [expr {$gx - 0.62}]
        set y0 [expr {$yb - 0.31}]
    }
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 [string map {. p} "${kind}_${w}_${gx}_${yb}"] \
        w $w l $l m 1 nf 1 guard 0 topc $topc botc 0 viasrc 0 viadrn 0 viagate 0
}

# Port label on a metal shape
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Substrate tap under the VSS rail, n-well tap under the VDDA rail
# (centred on y, the cell's edge, so that mirrored rows share them)
proc ptap {x y} {
    rect psubdiff [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    sq psubdiffcont $x $y 0.17
    rect li [expr {$x - 0.20}] [expr {$y - 0.13}] [expr {$x + 0.20}] [expr {$y + 0.13}]
    mcon $x $y
}
proc ntap {x y} {
    rect nsubdiff [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    sq nsubdiffcont $x $y 0.17
    rect li [expr {$x - 0.20}] [expr {$y - 0.13}] [expr {$x + 0.20}] [expr {$y + 0.13}]
    mcon $x $y
}

# Supply stack from a metal1 rail up to a metal4 line, on the cell's edge
proc railstack {x y} {
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

# ---------------------------------------------------------------
# bitcell9t: BL BLB WL RBL RWL Q QB VDDA VSS
# ---------------------------------------------------------------
proc draw_bitcell {} {
    global CW CH DX Y_RWL Y_WL
    load bitcell9t -silent
    # Gate columns: access Q, Q inverter (and read pull-down), QB inverter, access QB
    set c0 [expr {0.55 + $DX}]
    set c1 [expr {1.60 + $DX}]
    set c2 [expr {2.80 + $DX}]
    set c3 [expr {3.85 + $DX}]
    # Diffusion bottoms of the read row, the core n row and the p row
    set yr 0.55
    set yn 1.94
    set yp 3.56

    # Read stack, left to right: FOOT (VSS|RWL|FOOT_N), PD (FOOT_N|QB|TOP_N), TOP (TOP_N|RWL|RBL)
    device nfet 0.60 0.15 $c0 $yr 1
    device nfet 0.60 0.15 $c1 $yr 0
    device nfet 0.60 0.15 $c2 $yr 1
    # Core n row: AX_Q (BL|WL|Q), PD_Q (Q|QB|VSS), PD_QB (VSS|Q|QB), AX_QB (QB|WL|BLB)
    device nfet 0.64 0.15 $c0 $yn 1
    device nfet 0.96 0.15 $c1 $yn 0
    device nfet 0.96 0.15 $c2 $yn 0
    device nfet 0.64 0.15 $c3 $yn 1
    # p row: PU_Q (Q|QB|VDDA), PU_QB (VDDA|Q|QB)
    device pfet 0.42 0.30 $c1 $yp 0
    device pfet 0.42 0.30 $c2 $yp 0

    # n-well over the p row, across the whole cell and over the n-tap
    rect nwell 0 3.25 $CW [expr {$CH + 0.31}]
    # Rails and taps, and the supplies along the column on metal4
    rect m1 0 0 $CW 0.24
    rect m1 0 [expr {$CH - 0.30}] $CW $CH
    ptap [expr {2.20 + $DX}] 0
    ntap [expr {2.20 + $DX}] $CH
    railstack 1.55 0
    railstack [expr {2.20 + $DX}] $CH

    # Gate lines: QB on column 1 from the read pull-down to PU_Q, Q on column 2 from PD_QB to PU_QB
    rect poly [expr {$c1 - 0.075}] [expr {$yr + 0.60}] [expr {$c1 + 0.075}] [expr {$yn - 0.13}]
    rect poly [expr {$c1 - 0.075}] [expr {$yn + 0.96}] [expr {$c1 + 0.075}] [expr {$yp - 0.13}]
    rect poly [expr {$c2 - 0.075}] [expr {$yn + 0.96}] [expr {$c2 + 0.075}] [expr {$yp - 0.13}]

    # Read stack: VSS, FOOT_N, TOP_N, RBL
    rect m1 [expr {$c0 - 0.445}] 0 [expr {$c0 - 0.155}] 0.85
    mcon [expr {$c0 - 0.22}] 0.70
    rect li [expr {$c0 + 0.135}] 0.53 [expr {$c1 - 0.135}] 0.70
    rect li [expr {$c1 + 0.135}] 0.53 [expr {$c2 - 0.135}] 0.70
    stack [expr {$c2 + 0.22}] 0.72 m4
    rect m3 [expr {$c2 + 0.03}] 0.52 [expr {$c2 + 0.65}] 0.92
    # RWL: one stack on each read gate; the right one moved out by li1
    stack $c0 $Y_RWL m3
    rect li [expr {$c2 - 0.165}] [expr {$Y_RWL - 0.085}] [expr {$c2 + 0.95}] [expr {$Y_RWL + 0.085}]
    stack [expr {$c2 + 0.85}] $Y_RWL m3
    rect m3 0 [expr {$Y_RWL - 0.15}] $CW [expr {$Y_RWL + 0.15}]

    # Core: Q joins AX_Q, PD_Q and PU_Q, then runs on li1 to the Q gate line
    rect li [expr {$c0 + 0.135}] [expr {$yn - 0.02}] [expr {$c1 - 0.135}] [expr {$yn + 0.15}]
    rect li [expr {$c1 - 0.38}] [expr {$yn - 0.02}] [expr {$c1 - 0.135}] [expr {$yp + 0.44}]
    polycontact $c2 3.18
    rect poly [expr {$c2 - 0.15}] 3.18 [expr {$c2 + 0.15}] [expr {$yp - 0.13}]
    rect li [expr {$c1 - 0.38}] 3.095 [expr {$c2}] 3.265
    # QB joins PD_QB, AX_QB and PU_QB on metal1, then metal2 to the QB gate line
    rect li [expr {$c2 + 0.135}] [expr {$yn - 0.02}] [expr {$c3 - 0.135}] [expr {$yn + 0.15}]
    mcon [expr {$c2 + 0.22}] [expr {$yn + 0.80}]
    mcon [expr {$c2 + 0.295}] [expr {$yp + 0.21}]
    rect m1 [expr {$c2 + 0.10}] [expr {$Y_RWL - 0.16}] [expr {$c2 + 0.44}] [expr {$yp + 0.355}]
    via1 [expr {$c2 + 0.28}] $Y_RWL
    polycontact $c1 $Y_RWL
    mcon $c1 $Y_RWL
    via1 $c1 $Y_RWL
    rect m2 [expr {$c1 - 0.16}] [expr {$Y_RWL - 0.16}] [expr {$c2 + 0.44}] [expr {$Y_RWL + 0.16}]
    # VSS of the pull-downs, down to the rail on metal1
    rect li [expr {$c1 + 0.135}] [expr {$yn - 0.02}] [expr {$c2 - 0.135}] [expr {$yn + 0.15}]
    mcon [expr {2.20 + $DX}] [expr {$yn + 0.065}]
    rect m1 [expr {2.055 + $DX}] 0 [expr {2.345 + $DX}] [expr {$yn + 0.21}]
    # VDDA of the pull-ups, up to the rail
    rect li [expr {$c1 + 0.21}] [expr {$yp + 0.27}] [expr {$c2 - 0.21}] [expr {$yp + 0.44}]
    rect li [expr {2.10 + $DX}] [expr {$yp + 0.27}] [expr {2.30 + $DX}] $CH
    # WL on both access gates
    stack $c0 $Y_WL m3
    stack $c3 $Y_WL m3
    rect m3 0 [expr {$Y_WL - 0.15}] $CW [expr {$Y_WL + 0.15}]
    # Bitlines on metal2 along the cell's edges
    stack [expr {$c0 - 0.22}] 2.10 m2
    stack [expr {$c3 + 0.22}] 2.10 m2
    rect m2 0.08 2.00 [expr {$c0 - 0.22}] 2.20
    rect m2 [expr {$c3 + 0.22}] 2.00 [expr {$CW - 0.08}] 2.20
    # Q on metal1 for its label
    mcon [expr {$c1 - 0.26}] 2.60

    # Ports
    port BL   m2 0.08 0 0.26 $CH
    port RBL  m4 [expr {$c2 + 0.03}] 0 [expr {$c2 + 0.41}] $CH
    port BLB  m2 [expr {$CW - 0.26}] 0 [expr {$CW - 0.08}] $CH
    port RWL  m3 0 [expr {$Y_RWL - 0.15}] $CW [expr {$Y_RWL + 0.15}]
    port WL   m3 0 [expr {$Y_WL - 0.15}] $CW [expr {$Y_WL + 0.15}]
    port VSS  m4 1.36 0 1.74 $CH
    port VDDA m4 [expr {2.01 + $DX}] 0 [expr {2.39 + $DX}] $CH
    port Q    m1 [expr {$c1 - 0.405}] 2.455 [expr {$c1 - 0.115}] 2.745
    port QB   m1 [expr {$c2 + 0.10}] 2.40 [expr {$c2 + 0.44}] 2.70
}

# ---------------------------------------------------------------
# replica9t: RBL RWL VDDA VSS, four read stacks of the data cell's own
# devices in parallel, each with its pull-down gate tied high.  Pairs of
# stacks are mirrored about a shared VSS contact, and RBL runs across the
# cell on metal4 so that replica9t cells side by side share one RRBL.
# ---------------------------------------------------------------
proc draw_replica {} {
    global RW CH Y_RWL
    load replica9t -silent
    set w  0.60
    set yr 0.55
    set yg [expr {$yr + $w + 0.275}]   ;# gate pads, on the RWL track
    # Gate columns, 1 um apart: TOP PD FOOT FOOT PD TOP, twice
    set roles {TOP PD FOOT FOOT PD TOP TOP PD FOOT FOOT PD TOP}
    for {set k 0} {$k < 12} {incr k} {
        device nfet $w 0.15 [expr {0.60 + $k}] $yr 1
    }

    rect m1 0 0 $RW 0.24
    rect m1 0 [expr {$CH - 0.30}] $RW $CH
    foreach x {1.60 4.60 7.60 10.60} { ptap $x 0 }

    # Inner nodes of each stack, named as in the netlist so that a
    # testbench can reach them in the extracted cell
    set inner {1 {TOP_N FOOT_N} 4 {FOOT_1 TOP_1} 7 {TOP_2 FOOT_2} 10 {FOOT_3 TOP_3}}
    for {set k 0} {$k < 12} {incr k} {
        set c [expr {0.60 + $k}]
        set role [lindex $roles $k]
        # Inner nodes: li1 to the next gate column of the same stack
        if {$role eq "PD"} {
            lassign [dict get $inner $k] left right
            rect li [expr {$c - 0.865}] 0.53 [expr {$c - 0.135}] 0.70
            box values [um [expr {$c - 0.865}]] 0.53um [um [expr {$c - 0.135}]] 0.70um
            label $left c li
            rect li [expr {$c + 0.135}] 0.53 [expr {$c + 0.865}] 0.70
            box values [um [expr {$c + 0.135}]] 0.53um [um [expr {$c + 0.865}]] 0.70um
            label $right c li
            # Pull-down gate up to VDDA
            mcon $c $yg
            rect m1 [expr {$c - 0.145}] $yg [expr {$c + 0.145}] $CH
        } else {
            # RWL gates straight up onto the metal3 track
            stack $c $yg m3
        }
    }
    # VSS between each mirrored pair of FOOT devices
    foreach x {2.82 8.82} {
        rect m1 [expr {$x - 0.145}] 0 [expr {$x + 0.705}] 1.00
        mcon $x 0.85
        mcon [expr {$x + 0.56}] 0.85
    }
    # RBL at the outer side of every TOP device, joined on metal1 to 3
    # where two TOP devices face each other
    foreach x {0.38 5.82 6.38 11.82} {
        stack $x 0.72 m4
    }
    # The outer landings reach the cell's edges, where they meet those of
    # the replica9t beside them
    rect m3 0 0.53 0.70 0.91
    rect m3 [expr {$RW - 0.70}] 0.53 $RW 0.91
    rect m1 5.66 0.56 6.54 0.88
    rect m2 5.635 0.535 6.565 0.905
    rect m3 5.50 0.53 6.70 0.91
    rect m4 0 0.52 $RW 0.92
    # RWL track, short of the right edge so that a dummy beside it keeps
    # its own RWL
    rect m3 0 [expr {$Y_RWL - 0.15}] [expr {$RW - 0.40}] [expr {$Y_RWL + 0.15}]

    port RBL  m4 5.91 0 6.29 $CH
    port RWL  m3 0 [expr {$Y_RWL - 0.15}] 0.90 [expr {$Y_RWL + 0.15}]
    port VSS  m1 0 0 $RW 0.24
    port VDDA m1 0 [expr {$CH - 0.30}] $RW $CH
}

# A dummy read stack: replica9t with its RWL tied to VSS through a
# metal3 block above the track, as wide as the two FOOT gate landings
# beside it so that it leaves no notch
proc draw_dummy {} {
    global RW CH Y_RWL
    load replica9t_dummy -silent
    box values 0 0 0 0
    getcell replica9t child 0 0 parent 0 0
    identify xstack
    rect m3 2.41 1.235 3.79 2.19
    via2 3.10 2.00
    via1 3.10 2.00
    rect m1 2.955 0.90 3.245 2.16
}

# Place a cell with its frame's lower-left at x y; flipped rows are
# mirrored about their horizontal centre line.
proc place {cell name x y flip} {
    box values [um $x] [um $y] [um $x] [um $y]
    global CH
    if {$flip} {
        getcell $cell v child 0 [um $CH] parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# ---------------------------------------------------------------
# array
# ---------------------------------------------------------------
proc draw_array {} {
    global ROWS COLUMNS CW CH RW DUMMY_STACKS Y_RWL Y_WL
    load array -silent
    set dummy 0
    for {set r 0} {$r < $ROWS} {incr r} {
        set y [expr {$r * $CH}]
        set flip [expr {$r % 2}]
        for {set c 0} {$c < $COLUMNS} {incr c} {
            place bitcell9t xcell_${r}_${c} [expr {$c * $CW}] $y $flip
        }
        set x [expr {$COLUMNS * $CW}]
        place replica9t xreplica_${r} $x $y $flip
        # The first rows take one more dummy when the count does not divide
        set count [expr {$DUMMY_STACKS / $ROWS + ($r < $DUMMY_STACKS % $ROWS)}]
        for {set k 0} {$k < $count} {incr k} {
            place replica9t_dummy xdummy_${dummy} [expr {$x + ($k + 1) * $RW}] $y $flip
            incr dummy
        }
    }
    # Ports, on the array's own metal over the cells' lines
    set top [expr {$ROWS * $CH}]
    for {set c 0} {$c < $COLUMNS} {incr c} {
        set x0 [expr {$c * $CW}]
        port BL$c  m2 [expr {$x0 + 0.08}] [expr {$top - 0.8}] [expr {$x0 + 0.26}] $top
        port RBL$c m4 [expr {$x0 + 2.88}] [expr {$top - 0.8}] [expr {$x0 + 3.26}] $top
        port BLB$c m2 [expr {$x0 + $CW - 0.26}] [expr {$top - 0.8}] [expr {$x0 + $CW - 0.08}] $top
    }
    set xr [expr {$COLUMNS * $CW}]
    port RRBL m4 [expr {$xr + 5.91}] [expr {$top - 0.8}] [expr {$xr + 6.29}] $top
    for {set r 0} {$r < $ROWS} {incr r} {
        set y [expr {$r * $CH}]
        if {$r % 2} {
            set yrwl [expr {$y + $CH - $Y_RWL}]
            set ywl [expr {$y + $CH - $Y_WL}]
        } else {
            set yrwl [expr {$y + $Y_RWL}]
            set ywl [expr {$y + $Y_WL}]
        }
        port WL$r  m3 0 [expr {$ywl - 0.15}] 0.6 [expr {$ywl + 0.15}]
        port RWL$r m3 0 [expr {$yrwl - 0.15}] 0.6 [expr {$yrwl + 0.15}]
    }
    port VSS  m4 1.36 [expr {$top - 0.8}] 1.74 $top
    port VDDA m4 [expr {2.01 + 0.05}] [expr {$top - 0.8}] [expr {2.39 + 0.05}] $top
}

# A failure anywhere must stop make, not leave Magic at its prompt
if {[catch {
    draw_bitcell
    draw_replica
    draw_dummy
    draw_array
    file mkdir build/gds
    foreach cell {bitcell9t replica9t array} {
        load $cell
        select top cell
        file delete -force build/gds/$cell.gds
        gds write build/gds/$cell.gds
        if {![file exists build/gds/$cell.gds]} { error "no GDS written for $cell" }
    }
} message]} {
    puts stderr "array.tcl: $message"
    exit 1
}
quit -noprompt
