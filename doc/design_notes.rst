..
   ---------------------------------------------------------------
   design_notes.rst: design failures met, with cause and fix
   ---------------------------------------------------------------

==========================
ikat-ninecell design notes
==========================

1. Design failures
==================

Each failure below was met in simulation while the transistor-level core
was designed. Figures come from `signoff sim` runs and name the bench and
corner that showed them. Sections 1.1 to 1.21 ran on the schematic, with
estimated wire loads on the array, and 1.22, 1.23, 1.28 and 1.29 with
bitcell9t and replica9t extracted from the drawn layout. Section 1.24 was
met in the logic benches of the March C- engine in Icarus and Verilator.
Sections 1.25 to 1.27 and 1.32 come from the flow of the engine and test
mux (make flow) and its Liberty timing, 1.30 from the setup_hold bench
with the mapped test mux in front of the latches, and 1.31 from the
read_access bench.

1.1 Skewed corners are named by the nfet first
----------------------------------------------

The budgets were written for sf as the corner with the strong pfet and the
weak nfet. In the kit's models sf has the fast nfet and the slow pfet (at
1.35 V, 27 C, 1 um devices: nfet 265 uA at sf against 232 uA at tt, pfet
62 uA at sf against 78 uA at tt). The keeper fight and the worst write
margin are therefore at fs. The replica-margin rows run fs at 1.35 V as
well as ss and sf, and the keeper and write margin were sized at fs.

1.2 Cell ratio of 1
-------------------

With the pull-down equal to the access device, the 0 node rose to 0.315 V
with WL and both bitlines high at tt, 1.8 V, so the pair was only 82.5% of
VDD apart. The pull-down was widened to 1.5 times the access device
(0.96 um against 0.64 um).

1.3 Minimum access device
-------------------------

With a 0.42 um access device the write margin had 47 mV of sigma, giving
166 mV at mean minus 3 sigma at fs, 1.35 V, 125 C against the 250 mV
target. Longer pull-ups helped little (210 mV at L = 0.50). An access
device of 0.64 um with the wider pull-down gives 307 mV there and 284 mV
at fs, 1.35 V, -40 C.

1.4 Open curve ends taken as a lobe
-----------------------------------

The first lobe finder of the butterfly measurement counted the open ends
of a monostable pair as lobes and gave a retention voltage of 0.05 V. A
lobe now counts only where the two curves meet at both of its ends.

1.5 RE tail shorter than the RWL fall
-------------------------------------

With three inverters in the RE tail, PCH_B fell only 34 to 67 ps after the
last RWL reached 10% at tt, ff and fs, so the precharge could meet a read
stack still on. Five stages at L = 0.3 give at least 135 ps.

1.6 Write timer too long
------------------------

Five inverters at L = 1.0 gave a 5.6 ns WL at ss, -40 C, 29 times the cell
flip. Three inverters at L = 0.5 after the WE tail give 3.8 ns at ss and
1.3 ns at tt, still 15 to 19 times the flip.

1.7 Slow WDE edge
-----------------

A 6 um pull-up on WDE left the bitline reaching 10% only 0.38 ns after WDE
at ss, -40 C. A 10 um pull-up and 3 um WR_B pull-downs bring this to
0.30 ns.

1.8 DONE to SAE over budget
---------------------------

DONE to SAE was 0.275 ns at ss, -40 C with 1 um SAE NAND pull-downs, and
0.389 ns once the real output stages loaded SAE. The pull-downs are 1.5 um.
The figure is still above its 0.3 ns share of the budget at ss, -40 C, and
the whole read stays inside its target (section 1.9).

1.9 Output stage too slow
-------------------------

The first output stage drove the 10 fF pin from its clocked stage and put
about 5 fF a stage on SAE. SAE took 600 ps to rise and the output 880 ps.
The stage now makes SOB before SAE arrives, captures into a small node and
lets SAE drive one inverter. SAE to the last Q within 10% is 0.60 ns at ss,
1.35 V, -40 C, and CLK to Q 3.22 ns on the replica-margin bench.

1.10 Keeper too strong
----------------------

A keeper at L = 0.5 took 48% of a 4-sigma-slow cell's read current at fs,
1.35 V, 125 C. At L = 1.5 it takes 14.2% there, and 9.1% at -40 C.

1.11 Sense nfet loading RBL
---------------------------

At L = 1.0 the weak sense nfet added 3.6 fF to RBL, and at minimum size its
trip spread was 35 mV. L = 0.3 gives 15 mV of trip spread for 14 ps more on
the read.

1.12 Too few dummy stacks
-------------------------

With 48 dummy stacks on RRBL, DONE came only just after the data sense in
the worst case of the margin rule (4-sigma-slow data cell, 2-sigma-fast
replica, trips and keepers at their worst). With 64 it comes 58 ps later at
fs, 1.35 V, -40 C and at least 129 ps later elsewhere.

1.13 Latches still open when WE rose
------------------------------------

The setup and hold bench showed that at ss, 1.35 V, -40 C an address or
data bit that moved up to 0.68 ns after the CLK edge still reached the
cells, and that an address moving 0.5 to 0.66 ns after the edge raised the
WL of a third row, which was written. LEN closed the latches through a
0.84 um NOR pull-down and a 4 um driver into about 130 fF, so it rose
0.65 ns after CLK while WE rose after 0.5 ns. The NOR pull-down is now
4 um and the LEN driver 16 um, and RD_B and WR_B are NAND3 gates that wait
for LEN, so no RWL, WL or write bitline moves before the latches hold.
Address and data hold at ss, 1.35 V, -40 C came down to 0.30 ns. The read
pays for this ordering, with CLK to the far RWL at 1.09 ns against 0.91 ns
on the decoder bench and read access at 3.59 ns against 3.34 ns on the
read_access bench, both at ss, 1.35 V, -40 C.

1.14 Address and control setup over budget
------------------------------------------

Once setup was judged by the selected wordline rising no more than 50 ps
later than with the input in good time, the address setup came to
0.69 ns and the CEN setup to 0.78 ns at ss, 1.35 V, -40 C, against 0.5 ns.
From the pin, the latch took 0.41 to 0.50 ns and the predecoder another
0.63 to 0.71 ns, since its NOR pull-ups were a series pair of 1.68 um
into about 60 fF. The enable gates behind CEN and WEN were stacks of three
1.26 um pfets. The latch input stage and output inverter, the predecoder
pull-ups and complements, and the enable stacks were doubled. At ss,
1.35 V, -40 C the address setup is now 0.13 ns, the CEN and WEN setup
0.41 ns and every hold 0.34 ns or less (setup_hold bench), and CLK to the
far RWL 1.12 ns on the decoder bench.

1.15 Power bench ended before its last read check
-------------------------------------------------

The power bench stopped at 212 ns while the read check of its last cycle
sat at 219 ns, so the measurement failed and supply_power gave no value.
The transient now runs to the end of the last operation (220 ns), and the
bench gives 0.16 mW at tt on the first-cut schematic.

1.16 Unselected rows loaded with the old access device
------------------------------------------------------

The equivalent load of an unselected row in the decoder bench still
carried 32 access gates of 0.42 um after the access device had grown to
0.64 um (section 1.3). The load is now 20.48 um, in one include shared by
the decoder and setup and hold benches. The selected rows were real cells
throughout, and an unselected WL is held low by its own driver, so the
load is not on the timed path.

1.17 Setup search blind to a third row
--------------------------------------

The first setup and hold search judged a write only by the two addressed
cells and the WL of the old row. At ss a half-changed address raised the
WL of a row that held no probed cell, and the search reported a hold of
0.19 ns where the true figure was 0.68 ns. Every other WL and RWL must now
stay below 10% of VDD.

1.18 Periphery standby current hundreds of times the array's
------------------------------------------------------------

With CEN high and CLK stopped, the standby bench drew 45.3 uA at ff,
1.95 V, 125 C with CLK low and 44.0 uA with CLK high, against 0.07 uA for
the array on VDDA. Every pfet of L = 0.15 that sat off across VDD leaked
about 195 nA per um there. The largest share was the 112 um of WL and RWL
driver pull-ups. The current was cut block by block. The control's RE,
PCH_B, SAE, WE and WDE drivers now pull up from a rail whose header is
held off by CENL. The RWL drivers share a header that RE turns on, and
each sense pfet has its own header that PCH_B turns on. The WL drivers,
the data complement of the write driver, the output pin driver and the
hold devices take L = 0.30, at which the off current is under 0.1 nA per
um. The latch and predecoder pull-ups take L = 0.18 (section 1.21).

The table gives the current of each block at ff, 1.95 V, 125 C, CLK low,
from the standby bench with each kind of block fed from its own supply
source (a copy of the deck kept out of the project). The present figures
are those of the design after section 1.21.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Block
     - First cut (uA)
     - Now (uA)
   * - row_decoder
     - 19.36
     - 0.37
   * - control
     - 8.38
     - 0.99
   * - output_stage, 16
     - 6.86
     - 0.20
   * - input_latch, 22
     - 4.74
     - 0.27
   * - read_sense, 17
     - 4.70
     - 0.66
   * - write_driver, 16
     - 1.15
     - 0.09
   * - array with replica column
     - 0.07
     - 0.07
   * - whole core
     - 45.27
     - 2.66

1.19 Long-channel headers slowed the read by 1.4 ns
---------------------------------------------------

The first headers were long-channel devices (30 um in the control,
12 um over the RWL drivers and 6 um on each sense pfet, all at L = 0.30),
and the SAE enable inverter and the pin driver of the output stage were
given L = 0.30 as well. Read access at ss, 1.35 V, -40 C went from
3.54 ns to 4.97 ns. A run of the same deck that timed each stage showed
RE 0.17 ns late, the RWL 0.2 ns later again, DONE to SAE 0.19 ns slower
and SAE to a rising Q 0.52 ns slower. The headers are now L = 0.15
devices of 4 to 8 times the width of what they feed (80 um in the
control, 32 um over the RWL drivers, 8 um on each sense pfet). An off
header in series with off drivers settles where the drivers see a
reverse gate bias, so each block still leaks well under 1 uA. The output
stage now captures straight from SAE, which drops its local enable
inverter, and the SAE driver grew to 8 um. Read access came back to
3.87 ns at ss, 1.35 V, -40 C.

1.20 Clock and LEN drivers cannot sleep
---------------------------------------

After the headers the control still drew 4.2 uA of the macro's 5.7 uA,
most of it in the 16 um LEN driver and the 4 um CK driver, which sit off
while CLK is low. Neither can take a CENL header. With CLK stopped high
the latches would then stay open, and CEN falling later in the high
phase would close them and start an access with no clock edge. Both
drivers now use L = 0.18 with the width raised by half. At ff, 1.95 V,
125 C a pfet of L = 0.18 leaks 12 nA per um against 195 nA per um at
L = 0.15, and at ss, 1.35 V, -40 C it gives 35% less current, which the
wider device makes up. The first clock stage, whose pull-up serves only
the falling edge, takes L = 0.30. The macro drew 2.46 uA with CLK low
and 1.80 uA with CLK high at ff, 1.95 V, 125 C, and read access was
3.93 ns at ss, 1.35 V, -40 C.

1.21 Long channels on the input path lost the setup
---------------------------------------------------

The latch input and output pull-ups, the predecoder pull-ups and the
first stage of the header enable were first given L = 0.30, on the
reasoning that they settle before the clock edge. Single-device
operating points at ss, 1.35 V, -40 C gave a pfet of L = 0.30 only 14 uA
per um against 48 uA per um at L = 0.15, far less than the half that had
been assumed. At sf, 1.35 V, -40 C the setup_hold bench gave an address
setup of 2.09 ns and a CEN and WEN setup of 0.98 ns, against 0.5 ns,
while function still read 512 of 512 at tt. These devices now use
L = 0.18 with 1.5 times the width, which leaks 12 nA per um at ff,
1.95 V, 125 C and keeps the slow-corner drive. At sf, 1.35 V, -40 C the
address setup is now 0.17 ns, the CEN and WEN setup 0.39 ns and every
hold 0.38 ns or less. The macro draws 2.66 uA with CLK low and 1.96 uA
with CLK high at ff, 1.95 V, 125 C.

1.22 Row lines heavier once drawn
---------------------------------

With the extracted cells RWL carries 27.5 fF of drawn wire (1.62 fF a
cell) where 10 fF had been estimated, and the decoder bench gave 1.368 ns
from CLK to the selected RWL at ss, 1.35 V, -40 C against the 1.4 ns row.
The RWL driver pull-up is now 6 um, the RWL rail header 48 um and the
nfet of its gate inverter 6 um, which gives 1.331 ns there.

1.23 Long-channel pin driver slowed the read
--------------------------------------------

The output pin driver's pull-up had taken L = 0.30 for standby. On the
extracted cells SAE to Q became 0.75 to 0.78 ns at ss, 1.35 V, -40 C on
the replica-margin bench, where it had been 0.57 to 0.63 ns, and
read_access there came to 4.87 ns. At 4.2 um and L = 0.18 the pull-up
gives 4.25 ns and adds about 50 nA of off current a stage at ff, 1.95 V,
125 C, where the macro now draws 2.78 uA with CLK low. Q falling was then
the last edge of both measured reads, but a 2 um pull-down gave 4.249 ns
and was not kept.

1.24 Reset released on the engine's own clock edge
--------------------------------------------------

The March C- bench first released RST_N by a nonblocking assignment on
the falling CLK edge, which is the edge on which the engine's registers
move. Icarus kept the engine in reset on that edge and Verilator did not,
so every case ended after 165 cycles in Icarus and 164 in Verilator. The
verdicts agreed, but a bench whose order of events differs between the
two simulators could hide a real difference. The bench now moves every
input 1 ns after CLK falls, and both simulators give 165 cycles. The
engine takes the release of RST_N through two registers before its first
access, so a release close to the edge only delays the start.

1.25 Test mux mapped to an inverter and o21ai
---------------------------------------------

With only mux2 and the a2*o cells barred, ABC mapped each bit of the test
mux to inv_1 and o21ai, which took 1.1 ns (o21ai_1) to 1.55 ns (o21ai_0)
into 10 fF in the ss_n40C_1v35 Liberty with the 5% derate. The flow now
bars every mux, AOI and OAI cell of the block (flow/config.mk), and the
mux maps to nand2b_1 and nand2_1, 0.56 ns there. A standalone ngspice
run of spice/test_mux.spice with TM low, the kit's ss models, 1.35 V and
-40 C, and 5 fF on every output gave 0.42 ns rising and 0.37 ns falling
from the pin to the core input.

1.26 Held register nets stopped timing repair
---------------------------------------------

The first cut of flow/keep_mux.tcl set dont_touch on every net of the mux
cells, including the engine register outputs that also feed the engine's
own logic. The floorplan repair then stopped with ODB-0373 when it tried
to connect to one of them. Only the mux cells' own output nets and the pin
nets are held now, and make flow checks that the routed netlist holds the
same mux cells, masters and connections as the synthesised one.

1.27 Q compared half a cycle after the read
-------------------------------------------

march_cm compares Q with the expected word on the falling CLK edge, 10 ns
after the read's rising edge, while Q may settle as late as the 6 ns
read-access limit. At ss_n40C_1v35 the 16-bit compare and the update of
BIST_FAIL_ADDR take about 7 ns and the register setup 1.2 ns, so make flow
gives a setup slack of -4.11 ns on the routed block (Q to
BIST_FAIL_ADDR). Synthesis with the slow Liberty, a shorter ABC target or
no barred cells left the path 4.5 to 5.7 ns short in OpenSTA on the
synthesised netlist with an ideal clock, so the mapping is not the cause.
The compare now samples at the next rising edge, where Q is still that of
the read, because a following read changes it only after that edge. The
path then has 14 ns, and make flow gives a setup slack of 2.43 ns.
1.28 Model bench ran without signoff's ngspice settings
--------------------------------------------------------

The model bench first wrote a .spiceinit of its own into the run folder
to hold ngspice to one thread. ngspice reads only the first .spiceinit
that it finds, so this one hid the file that signoff names through
SPICE_USERINIT_DIR, which also selects HSPICE compatibility. The full
read path then cost about 73 s of one thread a 20 ns cycle at tt, against
about 10 s with signoff's settings, and the bench took 6.2 minutes at tt.
The bench now writes no .spiceinit and stops when SPICE_USERINIT_DIR is
not set.

1.29 Full read path timed on 0.5 ns steps
-----------------------------------------

The model bench's full read path first used the transient of the
whole-core benches, whose steps may grow to 0.5 ns. At ss, 1.35 V, -40 C
the solver took points 3.79, 4.28 and 4.69 ns after the clock edge while
Q fell, so the 10% crossing was interpolated across one step. The full
path gave 4.40 to 4.47 ns and SAE to Q came to 0.71 ns, where the column
run, on 20 ps steps, gave 0.55 ns. A source on a node of its own now puts
a breakpoint every 20 ps through each measured read, and the block runs
take steps of at most 20 ps. The full path then gave 1.517 ns at tt and
4.237 ns at ss, 1.35 V, -40 C, against 1.526 ns and 4.238 ns from the
model. The read_access deck uses the same 0.5 ns ceiling.

1.30 Test mux ate the setup time
--------------------------------

With the mapped test mux (nand2b_1 and nand2_1, TM low) in front of the
latches and CLK still straight into the core, the setup_hold bench at
ss, 1.35 V, -40 C gave an address setup of 0.61 ns and a CEN setup of
0.73 ns, and 0.58 and 0.72 ns at sf, against 0.5 ns, with every hold at
-0.06 to -0.02 ns. From the pin, the mux took 0.34 ns and the latch
another 0.44 ns before CENL fell at ss. Sizing alone was tried on a
one-run probe of the same circuit: the CEN and WEN enable stacks reordered
with CENL nearest the output and widened, the latch's input and output
devices widened and its data devices moved next to the storage node, and
the predecoder's complement inverters and pull-ups widened. The widest
latch loaded the mux so that the path from the pin to the enable came to
0.95 ns against LEN at 0.49 ns, an estimated setup of 0.55 ns, and delaying RE
instead would have broken the 1.4 ns row of CLK to RWL. CLK now reaches
the core and the engine through a leg of the mux itself (rtl/ninecell.sv),
so the mux delay largely cancels. With nand2b_1 and nand2_1 in the leg, as
in each data leg, the leg drove the control's clock buffer and the
engine's clock tree root, and CLK reached LEN 0.64 ns later than from the
pin against 0.40 ns from a data leg to a latch. The read access at ss,
1.35 V, -40 C came to 5.01 ns. The leg now uses nand2b_2 and nand2_4, and
LEN is 0.45 ns later. At the macro's pins the setup_hold bench gives at
ss an address setup of 0.17 ns, a CEN and WEN setup of 0.33 ns and every
hold 0.36 ns or less, and at sf 0.19, 0.36 and 0.33 ns. The read access
at ss, 1.35 V, -40 C is 4.83 ns against 4.25 ns without the wrapper.

1.31 Read access interpolated across 0.5 ns steps
-------------------------------------------------

The read_access bench took the whole-core transient's steps of up to
0.5 ns, so the 10% crossing of Q was interpolated across one step, as on
the model bench's full path (1.29). With the test mux in front, it gave
4.83 ns at ss, 1.35 V, -40 C. A source on a node of its own now puts a
breakpoint every 50 ps through the two measured reads, and the bench
gives 4.68 ns there, against 4.68 ns with 20 ps, at 2.1 times the run
time of the coarse steps rather than the 3.5 times of 20 ps.

1.32 Clock tree built in front of the held clock leg
----------------------------------------------------

With the clock leg in ninecell_test and the engine still clocked from
CLK, clock tree synthesis took the leg's two inputs for sinks of CLK and
stopped with ODB-0370 when it tried to buffer in front of the held
cells (make flow). A buffer there would also have slowed the leg against
the data legs that it is matched to. The engine now runs from CLK_CORE,
the tree is built on CLK_CORE alone (CTS_ARGS -clk_nets), and make flow
checks that the tree's root buffer (clkbuf_4) is the one cell that
CLK_CORE drives, since the mux deck carries it as the leg's load. The
timing of the routed block then showed a hold slack of -9.5 ns on a
clock gating check from TM into the leg, because TM entered 0.5 ns after
the rising edge while CLK was high. A TM edge while CLK is high can
indeed cut a clock pulse short, so TM is now constrained to move 0.5 ns
after the falling edge, and the hold slack is 0.081 ns (make flow).

2. Layout failures
==================

Each failure below was met while layout/array.tcl drew the first cut of
the bitcell, the replica stack and the assembled array. Figures come from
`signoff run signoff/array.toml` (DRC in KLayout's deck and Magic's full
rules, netgen LVS) and `signoff extract signoff/ninecell.toml`.

2.1 Flipped rows placed by their bounding box
---------------------------------------------

The first array placed each cell with its bounding box's lower-left
corner on the row's origin. The p-tap's implant reaches 0.125 um below
the cell's frame, so every cell sat 15 nm off its slot and the flipped
rows overlapped their neighbours: about 2,900 errors in Magic's rules and
LVS found RWL0 shorted to RWL2 through the substrate. Each cell is now
placed by its frame: the point (0, 0) of an upright cell, or (0, H) of a
flipped one, on the slot's corner.

2.2 VDDA rails of each row pair left apart
------------------------------------------

VDDA and VSS ran only across the rows, on metal1 rails that mirrored row
pairs share. VSS was joined through the substrate taps, but the eight
VDDA rails and their n-wells were joined by nothing, so LVS found seven
wells of 64 pull-ups off VDDA, with the replica gates on them. Each
bitcell now carries VDDA and VSS along the column on metal4 as well,
stacked onto the rails at the cell's edge.

2.3 Tap contacts of mirrored rows too close
-------------------------------------------

The well and substrate taps sat just inside the cell's edge, so the
mirrored row put its own tap contact 0.09 um away (licon.2, mcon.2 at
147 places). The taps are now centred on the edge and shared by the two
rows, which also took the cell from 4.69 to 4.38 um in height.

2.4 Metal3 landings under the minimum area
------------------------------------------

The via stacks that took BL, BLB and RBL to metal4 left metal3 landings
of 0.37 by 0.37 um, under metal3's minimum area of 0.24 um2 (met3.6 at
2,500 places), and there was no room to grow them between WL and RWL.
BL and BLB now run on metal2 along the cell's edges, where nothing else
crosses them, and the RBL landing is 0.62 by 0.40 um.

2.5 Poly notch at the Q contact
-------------------------------

The contact that takes Q onto the gate line of PD_QB and PU_QB was
0.33 um wide and 0.085 um below the 0.30 um gate of PU_QB, joined only by
the 0.15 um line, which left a notch under the poly spacing of 0.21 um
(poly.2). The poly between the contact and the gate is now filled 0.30 um
wide.

2.6 Leakage start check out of reach of the extracted array
-----------------------------------------------------------

The leakage bench built each storage node's name in a loop
(v(xarray.xcell_{$&row}_{$&column}.q)). signoff renames a probe
xarray.xcell_R_C.q to xarray.xcell_R_C_q only where the deck spells it
out, so on the extracted array every name would have missed its node.
The deck now names all 512 nodes in full, in the saves and in the start
check, which counts the pairs found apart by 80% of VDD and stops the run
unless all 256 are found; a node that is missing is never counted. The
extracted array finds 256 of 256 in both patterns at ff, 1.95 V, 125 C.

2.7 Replica bitline too slow with the drawn wire
------------------------------------------------

The replica column first held its 80 read stacks five to a row pitch,
each a replica9t with its own metal4 line along the column and a metal4
strap across the cell that joins the five. The assembled array extracted
68.6 fF of wire on RRBL (0.86 fF a stack) against 18.5 fF on a data RBL
(1.15 fF a cell), where the estimate had been 6.4 fF on each. Simulated
from the leaf cells, as the core's benches do, RRBL carries 80 times the
lone replica9t's 1.19 fF, 95 fF. The dummy count had been set for
junction load alone, so the replica lagged the data column by 1.4 to
1.7 ns. The replica margin at ss, 1.35 V, -40 C was 2.02 ns (mean of 4
samples) and read_access there came to 5.23 ns, inside the 6 ns limit
but past the 4 ns stretch row.

The dummy count was set again by the margin rule with the drawn wire.
`signoff sim` of replica_margin on the extracted cells, 10 samples a
point, gave the figures below (sigma over mean, limit 0.2222).

.. list-table::
   :header-rows: 1

   * - Dummy stacks
     - Mean at ss, -40 C
     - Worst sigma over mean
     - Where
   * - 64
     - 2022 ps
     - 0.076
     - ss, -40 C (4 samples)
   * - 32
     - 1105 ps
     - 0.119
     - fs, 1.35 V, -40 C
   * - 16
     - 612 ps
     - 0.205
     - fs, 1.35 V, -40 C

Sixteen dummies leave no room at fs, -40 C, so the column now holds 32,
two to a row pitch beside the active stack. A leaf cell extracted alone
carries more RRBL wire than its share in the array (1.19 fF against about
0.86 fF), so the benches' replica is slower than the drawn one. About 16
fF too much on 48 stacks is worth roughly 200 ps of lag at 27 ps a stack,
which the 32-stack margin covers with sigma over mean still near 0.16.

3. Verification cost
====================

Each entry below was met when CI ran past its time, or when a bench's
figure moved with its time step while that was mended. Figures come from
`signoff sim` runs at ss, 1.35 V, -40 C unless another corner is named,
with bitcell9t, replica9t and the mux's kit cells extracted and the
periphery on its schematic.

3.1 Setup and hold searches past their time-out
-----------------------------------------------

Two clean-clone CI runs of the first complete macro on an 8-core machine
took 89 and 82 minutes and ended SIGNOFF FAIL, because both setup_hold
runs (ss and sf) passed their 40-minute time-out after about 76 of their
120 transients. Each transient solved its own operating point, and
signoff starts the project's rows after the locked ones, so the two
searches began about 17 minutes into the run beside whole-core runs that
share the memory bandwidth. At ff, 1.95 V, -40 C an operating point
needed about a minute of gmin stepping, so the search there never ran to
its end. The search is now one command bench a pin group
(benches/setup_hold.py): address and WEN with 40 transients each, data
and CEN with 20. Each run solves one operating point, from a 2 ps
transient that holds every cell at its forced value, writes the node
voltages with wrnodev and starts every trial from them with uic. The pins
leave that state for their search's start values 0.5 ns into the run,
while CLK is low and the latches are open. At ff, 1.95 V, -40 C the
operating point took 42 s and the whole data search 5 minutes.

3.2 Push-out limit read on the time points
------------------------------------------

A trial counts as correct only if the selected line reaches 50% at most
50 ps later than with the pin moved at the correct end. The 50% time was
the first time point at or above 50%, on points 25 ps apart, so the limit
lay anywhere from 25 to 75 ps and the figure moved with the points. With
the pins preset 0.5 ns into the run, the address setup came to 0.14 ns
against 0.17 ns without. The crossing is now interpolated between the
points on either side of it. The table below gives the search figures at
ss with steps of up to 25, 50 and 100 ps (ns).

.. list-table::
   :header-rows: 1

   * - Figure
     - 25 ps
     - 50 ps
     - 100 ps
   * - Data setup
     - -0.109
     - -0.109
     - -0.109
   * - Data hold
     - 0.359
     - 0.344
     - 0.344
   * - WEN setup
     - 0.281
     - 0.297
     - 0.297
   * - WEN hold
     - 0.359
     - 0.344
     - 0.344
   * - CEN setup
     - 0.281
     - 0.281
     - 0.297
   * - CEN hold
     - 0.344
     - 0.328
     - 0.328

The step moves no figure by more than one search step (15.6 ps), while
the data search ran in 1.7 minutes with 100 ps steps against 4.0 minutes
with 25 ps. The searches take steps of up to 50 ps. Against the old
reading on time points, the CEN and WEN setup at ss fell from 0.33 to
0.30 ns, since the old limit was in effect tighter there.

3.3 Steps of 20 and 25 ps where nothing moves
---------------------------------------------

ngspice holds a transient's step to its print step unless a maximum step
is given, so the replica-margin bench (20 ps over 8 ns) and the decoder
bench (25 ps over 80 ns) took such steps even between edges. Every figure
of both is interpolated between points (meas when, trig and targ). With
steps of up to 50 ps, a replica-margin sample gave a margin of 1134.9 ps
against 1133.0 ps in 0.69 of the run time, and the decoder bench gave
CLK to RWL of 1.335 ns against 1.331 ns in 0.53 of the run time. Both
now take steps of up to 50 ps. The model bench's full read path took a
breakpoint every 20 ps through each measured read, 2.5 times as many as
read_access, whose 50 ps gave the same figure as 20 ps (1.31), and now
takes the same 50 ps. The full path then gave 4.240 ns against 4.237 ns,
and the model's error 0.04%.

3.4 Saved operating point with every cell at mid-rail
-----------------------------------------------------

The first start run of the split searches solved a plain operating point
and wrote it with wrnodev. A plain op ignores .ic, so every cell of the
saved state sat at 0.55 V, and the search's start check found 7 of 53
storage pairs apart and stopped the run. The start run now takes a 2 ps
transient, whose operating point holds each forced node, and the bench
checks every cell of the saved state against its forced value before any
trial runs.

3.5 Bisection steered by destroyed variables
--------------------------------------------

In the first search deck of the split benches, the variables first set
after a transient (the trial's verdict among them) belonged to that
transient's plot and were destroyed with it, so every bisection step
moved the same way and the data setup and hold both came out 2.5 ns.
Every variable of the search is now made in the const plot before the
first transient, as in the deck before the split.

3.6 Whole-core decks on device bypass and 2 ns steps
----------------------------------------------------

Clean-clone CI runs held to two cores took 84 minutes on this machine
(535f2df) and 121 minutes on another 8-core machine of the workplace
(590ffef), against its limit of 120 minutes, and a whole-core run costs
about 12.5 s of one thread a simulated cycle. The
function, read_access and power decks and the model bench's full read
path now run with `option bypass=1`, so a device whose terminal voltages
have not moved keeps its last evaluation, and take steps of up to 2 ns
where they took 0.5 ns. Most of the read_access bench's time points lie
in its breakpoint grid, so its grid now runs from the CLK edge at the pin
to 6.1 ns after it, just past the 6 ns limit, where it ran from 0.5 ns
before the edge to 6.5 ns after it. The grid stays at 50 ps. With 100 and
200 ps, read access at ff, 1.35 V, -40 C came to 2.770 and 2.776 ns
against 2.751 ns, since the read path itself, and not only the crossing
of Q, needs the short steps.

The table below gives the figures and the CPU time of one ngspice run
before and after, each pair run side by side on this machine with
bitcell9t, replica9t and the mux's kit cells extracted.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - After
     - CPU before (s)
     - CPU after (s)
   * - function, tt
     - bits correct of 512
     - 512
     - 512
     - 987
     - 747
   * - read_access, ss, -40 C
     - read access (ns)
     - 4.6791
     - 4.6833
     - 152
     - 125
   * - read_access, ff, -40 C
     - read access (ns)
     - 2.7509
     - 2.7491
     -
     -
   * - power, tt
     - supply power (mW)
     - 0.25458
     - 0.25446
     - 155
     - 118

Device bypass was left out where it moved a figure. On write_time at ss,
1.35 V, -40 C it moved the second flip from 0.760 to 0.741 ns, and at tt,
-40 C the first flip from 0.592 to 0.622 ns. A 2 ns step cap moved the
two flips at ss by 0.9% and 1.3% for no saving, so write_time keeps its
settings. The standby bench, whose figure is a small current, takes no
bypass, and a 2 ns step cap there moved the current with CLK high from
2.057 to 2.092 uA at ff, so it keeps its 0.5 ns cap. The transistor-level
March C- deck keeps the settings of its recorded run.

3.7 Standby bench kept every node
---------------------------------

The standby bench saved no vector list, so ngspice kept every node of the
whole core, and its check of 544 storage pairs, a name at a time, took
about 110 s of a 128 s run at ff, 1.95 V, 125 C. The bench now saves the
two supply currents and the 544 nodes that it checks, built in the same
loops. The run takes 22 s, and the three currents are the same to five
digits (2.7753, 2.0565 and 0.07966 uA).

3.8 Replica-margin operating point by gmin stepping
---------------------------------------------------

A replica-margin sample took about 12 s of one thread at ss, 1.35 V,
-40 C, of which the operating point took about 6 s. Direct Newton
iteration failed after 100 iterations at every corner, and dynamic gmin
stepping took 84 to 217 more. The generator now writes .nodeset guesses
for the control's logic levels with CLK low, the inner node of every read
stack of the replica column and the two NAND-stack nodes of each row
driver. Newton then converges in 32 to 59 iterations on the same state
(node voltages within 0.5 mV) in all 240 runs of CI. Smaller or larger
sets of guesses left Newton failing at -40 C or at 125 C. Over 16 samples
at ss, sf and fs, both temperatures, every printed figure agreed to the
last digit but three in their sixth digit, and 40 samples at fs gave a mean
margin of 825.46 and 809.36 ps and sigma over mean 0.1216 before and
after. The 16 runs took 97 s against 148 s.

A step cap of 75 or 100 ps moved the output stage's delay by up to 4.7%,
because the figures are read along the whole read from 1 to 7 ns, and
device bypass saved nothing measurable, so neither was kept. The guesses
name inner nodes of control.spice, row_decoder.spice and replica9t. A
renamed node leaves its guess out with a warning, so the run falls back
to gmin stepping, with the same figures at the old cost.

CLK then rose 1 ns into each run, although nothing moves between the
operating point and the edge, so CLK now rises at 0.3 ns and the run ends
at 7.3 ns in place of 8 ns. Over 4 samples each at ss and fs, both
temperatures, every printed figure stayed the same to 0.01 ps.

3.9 Decoder on 50 ps steps
--------------------------

The decoder bench took steps of up to 50 ps over its 80 ns, and direct
Newton failed at every corner before gmin stepping found the operating
point. It now goes straight to gmin stepping (`option noopiter`, the same
operating point in 79 to 102 iterations against 180 to 203), and takes
steps of up to 0.5 ns, with a breakpoint every 200 ps from each CLK rise
to 3 ns after it. A run takes about 0.52 of its time (7.8 against 17.9 s
at ss, 1.35 V, -40 C). CLK to RWL at the replica column went from 1.335
to 1.328 ns at ss, 1.35 V, -40 C, and no edge at the ten corners of the
row moved by more than 0.70%. A step cap of 200 ps without the grid moved
CLK to RWL at ss by 0.93%, and a 125 ps grid moved it at tt, 125 C by
1.16%. The planted predecoder fault still fails decoder_rows at every
corner.

3.10 Setup and hold trials from each search's own start
-------------------------------------------------------

Every trial of a search ran from the saved operating point at 0 ns, moved
its pins to the search's start levels at 0.5 ns and waited for the edge
at 6 ns, so about a third of each trial repeated what every other trial
of the search had done. A preset run now takes each search's start levels
once, from the saved operating point, and checks every storage pair and
that no WL or RWL rose. Each trial starts from that state 0.3 ns before
the search's earliest pin edge (3.2 ns for setup, 4.2 ns for hold), with
CLK and the pins moved to match, and the figures are printed in the
run's own time. The search decks save only CLK, the WLs, the RWLs and the
two checked cells, and run with device bypass. At ss and sf the eight
runs took 0.75 of their former time (1218 s of run time against 1623 s
of ngspice user time), and every row figure stayed the same.
The read setup of the address at ss moved by one search step, from 0.141
to 0.125 ns, since its push-out was decided by 2.2 ps in one run and
0.5 ps in the other, and the row takes the write setup (0.156 ns).

Starting each trial 0.3 ns before its own edge cost 10% less again but
moved the CEN setup at ss and the WEN write setup at sf by one step, and a
100 ps step cap read the selected line's crossing up to 17 ps late, a
third of the 50 ps push-out limit, so neither was kept. With caps of 75
and 100 ps, seven and four row figures at ss and sf moved by one search
step.

3.11 Model decode on 20 ps steps
--------------------------------

The model bench's decode run took steps of 20 ps over its two cycles. It
now takes steps of up to 100 ps, with a breakpoint every 80 ps from
0.1 ns before each rising edge to 2 ns after the read edge and 3.5 ns
after the write edge, so RE, RWL and the far cell's flip are still timed
on steps of about 20 ps. The run takes 27 s against 75 s at ss, 1.35 V,
-40 C, and every parameter moved by 0.39% or less. A 200 ps cap moved
the write energy by 1.5%, and device bypass moved the read charge by
0.46%, so neither was kept.

3.12 write_time ran an idle cycle after its last write
------------------------------------------------------

The write_time bench ran a third cycle with CEN high after the second
write, although its last figure is read 2 ns after WL falls, about 8 ns
after the second write's edge at ss, 1.35 V, -40 C. The run now ends
12 ns after that edge. A transient up to a given time does not depend on
what the sources do after it, so every figure is the same (0.78401 and
0.76044 ns at ss, -40 C), and a run takes 32 s against 38 s.

The flip figure depends on the solver's steps far more than its
resolution suggests. Moving the inputs with CLK's falling edge (3.13)
took the second flip at ss, 1.35 V, 125 C from 0.467 to 0.402 ns and the
first at tt, -40 C from 0.592 to 0.615 ns, with no change to the
circuit. The split of the storage pair is read on the transient's own
points, about 330 of them over the run, so its zero crossing is
interpolated across steps of tens of picoseconds. The bench keeps its
former settings and input timing, and the row has a margin of almost four
against the 3 ns limit. A breakpoint grid through each flip, as in
read_access, is the fix, and it will move the figures.

3.13 Inputs moving 2 ns after CLK fell
--------------------------------------

The whole-core decks moved their inputs 8 ns before each rising edge,
2 ns after CLK fell, so the solver restarted its short steps twice in the
low phase. About a fifth of the function bench's time points followed the
input edges. The inputs now move 10 ns before the rising edge, with CLK's
falling edge, when every operation has ended. On the first 200 ns of the
function bench at tt this took 1033 time points and 92 s against 1120
and 103 s. The write_time and March C- decks keep the former timing
(3.12).

The read_access bench also wrote the word's unchanged data before its
first read. It now starts with that read, and measures reads 3 and 5 of
five operations. With both changes, read access came to 4.688 ns at ss,
1.35 V, -40 C against 4.679 ns for 590ffef, 2.753 and 2.478 ns at ff
against 2.751 and 2.480 ns, and 3.912 ns at sf, -40 C against 3.917 ns.
Supply power at tt came to 0.2539 mW against 0.2546 mW, since its
average now runs over whole cycles that start with the falling edge.
Function read 512 of 512 bits at tt and ss.

3.14 Inputs on CLK's corners, and looser steps for the function bench
---------------------------------------------------------------------

With 3.6 to 3.13, a clean-clone CI run of e3d9fcc held to two cores took
10,330 s of CPU beside a run of 590ffef held to two other cores, which
took 13,347 s: 0.774 of its time, past the three quarters that the cost
allows. The function bench alone took a third of the run.

The inputs moved with CLK's falling edge, but on corners 50 ps later than
CLK's own (10.00 and 10.10 ns before the rise against 10.05 and 9.95 ns),
so the solver restarted its short steps at four breakpoints in 150 ps.
The inputs of the function, read_access and power decks and of the model
bench's full read path now take CLK's two corners. Over the whole
function bench at tt, run side by side, this took 5789 accepted time
points against 6362 and 640 s against 669 s, with 512 bits correct in
both. Read access came to 4.6882 ns at ss, 1.35 V, -40 C against 4.6880
ns and 2.7517 ns at ff, 1.35 V, -40 C against 2.7529 ns, supply power at
tt to 0.25326 mW against 0.2539 mW (0.2546 mW for 590ffef), and the
model's error to 0.359% at tt and 0.674% at ff against 0.402% and 0.697%.

About a sixth of the function bench's time points were rejected by the
truncation-error check, and about six Newton iterations were taken a
point. A higher iteration limit a point (itl4 30 against 10) changed
nothing, so the rejections are not failed Newton solves. The bench's
figure is a count of logic levels read 1 ns before each next edge, so it
now takes a truncation-error tolerance (trtol) of 10 against the
default 7, and every bench that reads a time keeps the default. On the
first 400 ns of the bench at tt, in two sets of runs side by side (the
second beside a CI run, hence its longer times):

.. list-table::
   :header-rows: 1

   * - Set
     - trtol
     - Time points
     - Rejected
     - Iterations
     - CPU (s)
   * - first
     - 7
     - 1964
     - 316
     - 10,124
     - 157.6
   * - first
     - 14
     - 1449
     - 163
     - 8108
     - 128.3
   * - second
     - 7
     - 1964
     - 316
     - 10,124
     - 187.8
   * - second
     - 10
     - 1695
     - 266
     - 9046
     - 168.4

With 14, all five corners read 512 of 512 bits with every Q within 2 uV
of the default run, but the peak of SAE, which the bench compares with
90% of VDD to count a read as sensed, read up to 1.572 V at sf, 1.35 V,
-40 C against 1.386 V with the default, as the coarser steps overshot
its fast edge. With 10, ss and sf read 512 bits, every Q within 1 uV and
SAE's peak at most 1.406 V at sf and 1.404 V at ss against 1.386 and
1.399 V, so 10 was kept. In the CI run of 0a254b0 held to two cores,
all five corners read 512 bits with every Q within 1 uV of the run of
590ffef, and SAE's highest peak rose by at most 54 mV, at ff and fs,
1.95 V, 125 C (2.066 against 2.012 V at fs).

3.15 Summary of the changes
---------------------------

The next table gathers the figure and the CPU time of one ngspice run
before and after each change of 3.6 to 3.14, each pair run on this
machine at the corner named, at 1.35 V, -40 C for ss and sf, 1.95 V,
125 C for ff and 1.8 V, 27 C for tt. Where a change was timed on several
runs together, the time is their sum.

.. list-table::
   :header-rows: 1

   * - Change
     - Bench, corner
     - Figure
     - Before
     - After
     - CPU before (s)
     - CPU after (s)
   * - 3.6
     - function, tt
     - bits correct of 512
     - 512
     - 512
     - 987
     - 747
   * - 3.6
     - read_access, ss
     - read access (ns)
     - 4.6791
     - 4.6833
     - 152
     - 125
   * - 3.6
     - power, tt
     - supply power (mW)
     - 0.25458
     - 0.25446
     - 155
     - 118
   * - 3.7
     - standby, ff
     - current, CLK low (uA)
     - 2.7753
     - 2.7753
     - 128
     - 22
   * - 3.8
     - replica_margin, 16 samples at ss, sf and fs, both temperatures
     - printed figures
     - reference
     - all equal but 3, which differ in the sixth digit
     - 148
     - 97
   * - 3.9
     - decoder, ss
     - CLK to RWL at the replica column (ns)
     - 1.335
     - 1.328
     - 17.9
     - 7.8
   * - 3.10
     - setup and hold, ss and sf, eight runs
     - address read setup at ss (ns), the only figure that moved
     - 0.141
     - 0.125
     - 1623
     - 1218
   * - 3.11
     - model decode run, ss
     - model parameters
     - reference
     - each within 0.39%
     - 75
     - 27
   * - 3.12
     - write_time, ss
     - second flip (ns)
     - 0.76044
     - 0.76044
     - 38
     - 32
   * - 3.13
     - function, tt, first 200 ns
     - time points
     - 1120
     - 1033
     - 103
     - 92
   * - 3.14
     - function, tt
     - bits correct of 512
     - 512
     - 512
     - 669
     - 640
   * - 3.14
     - function, tt, first 400 ns, trtol 10
     - time points
     - 1964
     - 1695
     - 187.8
     - 168.4
   * - 3.14
     - power, tt
     - supply power (mW)
     - 0.2539
     - 0.25326
     - 119.6
     - 117.0

4. Test select and read path
============================

The failures below were met while the test select moved from the
wrapper's mux into the input latches and the read path was reworked for
read access at ss, 1.35 V, -40 C. Figures come from `signoff sim` runs
of the commits named, with bitcell9t and replica9t extracted and the
periphery on its schematic, and name the bench and corner.

4.1 Select stage in series with the latch's input
-------------------------------------------------

The first cut of the select put a third device in each input stack, and
the idle stage's inner node hung on the shared nodes next to X. The CEN
setup came to 0.516 and 0.547 ns and the TM setup to 0.75 and 0.77 ns at
ss and sf (setup_hold_cen, bb3df72), against 0.297 and 0.328 ns for the
former latch without the mux. The TM path also waited for the local
complement and a narrow engine pull-up, and a TM rise with D high
loaded X with the pin stage's pull-down. The engine's select devices
and the pin's data devices now sit next to the shared nodes, which also
frees the pin's timing from the engine's parked levels, and the devices
were widened (a 10 um pin pull-up select, a 5.04/0.18 pin data pfet,
a 10/0.18 and 6.72/0.15 engine pull-up and a 2.52 um complement nfet).
An intermediate sizing gave a TM setup of 0.484 ns at sf, one search
step from the row, so the final one was taken: CEN setup 0.313 and
0.359 ns, TM setup 0.406 and 0.438 ns at ss and sf (dc2ff15). Delaying
the latch's close by two local gates was tried and dropped, since LEN
became lighter, RE fired earlier and the CEN setup grew to 0.469 and
0.500 ns.

4.2 Read access target missed
-----------------------------

Without the wrapper's clock leg, read access at ss, 1.35 V, -40 C was
4.226 ns (read_access, 6da3a70 with the core driven directly). Three
attempts were made at the 3.3 ns target, each with the data stack left
as it is.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Read access (ns)
     - Why it fell short
   * - A
     - Output stage capturing a 1 through one pull-up gated by NAND(SAE,
       SO), 20 um SAE driver, one replica stack of W = 2.4 with 30
       dummy stacks, first clock sizing
     - 3.468
     - The replica margin failed its spread row at fs, 1.35 V, -40 C
       (0.258 against 0.2222). About 34 dummy stacks would meet it, for
       an estimated 3.55 ns.
   * - B
     - As A with four data-sized stacks in each replica cell and six
       dummy cells
     - 3.457
     - Every margin row met, but fs, -40 C sets the dummy count and ss
       carries about 170 ps more margin (591 against 422 ps mean).
   * - C
     - As B with a faster clock front end (CKB, CK, LEN_B, LEN and the
       RD_B stack widened)
     - 3.293
     - LEN closed the latches about 0.17 ns sooner and the wider RD_B
       stack loaded RD_EN, so the WEN setup at ss came to 0.625 ns and
       the TM setup to 0.547 ns against 0.5 ns.

The front end of C was put back to its former sizes, and RE (12/6 um)
and the SAE driver (20/8 um) kept their widths. The result, 3.482 ns
(521328a), is the best figure with every row met, and the target stays
open in the pending list. The drawn periphery's wire, estimated at about
0.2 ns, would leave it about 0.3 ns inside the 4 ns stretch row.

4.3 Wide replica stack off the data stack's corner
--------------------------------------------------

One replica stack of W = 2.4 with 30 dummy stacks gave a mean margin of
350 ps at fs, 1.35 V, -40 C (sigma over mean 0.258) and 598 ps at ss
(replica_margin, 40 samples). In nominal runs its time from RWL to DONE
grew by 1.25 times from fs to ss against 1.14 times for the data stack,
and two stacks of W = 1.2 gave 1.24 times. Wider devices fall in other
bins of the kit's model, which move differently with the corner. Four
stacks of the data cell's own W = 0.6 in parallel give 1.158 times, so
each replica cell now holds four, twice the former replica's area, and
six dummy cells meet the margin rule (fc1dbe4). About 80 of the 85 ps of
spread at fs come from the data column, so four times the former area
would gain about 15 ps of margin and load every RWL with about 12 fF
more, which decoder_rwl can't spare.

4.4 Operating-point guesses lost on the four stacks
---------------------------------------------------

With four identical stacks in each replica cell, LVS could not name
their inner nodes in the extracted netlist, so the replica-margin bench's
guesses for them were ignored, and the new output stage's NGB node had
none. Newton took 293 iterations (4.2 s) against 44 (1.2 to 1.9 s). The
inner nodes are now labelled in the drawing, and NGB has a guess.

4.5 Metal3 notch at the dummy's RWL tie
---------------------------------------

The dummy cell's RWL tie to VSS was a metal3 spur, which left a notch
beside the gate landings: 12 errors of KLayout's m3.2 and 48 of Magic's
met3.2 (signoff run signoff/array.toml). The tie is one wide block of
metal3.

4.6 Output stage slow on a falling Q
------------------------------------

SAE rose in 275 ps (10 to 90%) into the SAEB-gated pfet stack of the
capture, and SAE to Q took 0.56 ns at ss, 1.35 V, -40 C. Resizing the
stack gave 0.51 ns and a single pull-up gated by NAND(SAE, SO) 0.42 to
0.45 ns. With the SAE driver at 20 um (a 203 ps edge) it is 0.39 ns
(1742d91). Larger LAT devices loaded LAT and gave 0.398 ns, and a larger
SAE NAND widened the gap between ss and fs (189 against 171 ps), so
neither was kept.

4.7 Setup start run left at mid-rail
------------------------------------

At ff, 1.95 V, -40 C the setup and hold benches' start run left the
clock buffer, LEN, RE and WE near mid-rail after gmin stepping, and the
preset stopped with a WL or RWL risen (setup_hold_address). The former
latch fails the same way once the mux is gone, so the fault was older
than the select. Node-set guesses did not steer it. The start run now
holds the control and latches at their idle levels with .ic (428077c),
and the ss and sf figures did not move.

4.8 Detailed routing of the small engine block
----------------------------------------------

With the mux gone, the flow routes the engine alone, 178 cells. At 35%
core utilisation the detailed router needed 17 iterations (142 s) to
clear metal3 spacing at the pins of the small die (make flow, 44c15eb).
At 25% the whole flow takes about 70 s and ends with no violation.

4.9 T_D load under the widened select
-------------------------------------

The flow first gave T_D 150 fF, the estimate for 16 latch inputs and
about 75 um of wire. The select of 4.1 then made each engine input about
13 fF, so T_D carries about 230 fF and each other T_ output about 30 fF.
With those loads the flow drives T_D by buf_8 (a 1.78 ns slew at
ss_n40C_1v35 with 4.2 ns of slack, 2389347), and the T_D setup case
takes buf_8 as its driver. The stock flow's port buffering also put
clkdlybuf4s15_1 on every output, so T_CEN settles about 6.4 ns after the
falling edge at ss_n40C_1v35, with 2.88 ns of slack left, and was kept.

4.10 Engine leakage below the Liberty sum
-----------------------------------------

The engine's routed netlist on the kit's extracted cells draws 0.53 uA
at ff, 1.95 V, 125 C in the standby bench, where the kit's Liberty at
ff_100C_1v95 sums to 1.39 uA for the same cells. The bench's figure,
taken from the transistors at the row's own corner, is the one that the
macro_standby row counts.

4.11 T_D setup case stopped at its start check with buf_8
---------------------------------------------------------

With buf_8, the cell that drives T_D in the routed engine of 4.9, the
T_D setup case for a write of 0 at ss, 1.35 V, -40 C stopped at its
preset check with 52 of 53 storage pairs apart, before any pin moved
(make t-data-setup at 675c04e, runs/t_data_setup.log). The same case
with buf_4 ran to its end (1.047 ns from the driver's input, 0.293 ns at
the T_D pin), and the write of 1 ran with buf_8 (0.797 and -0.019 ns).
The cause has not been found, so no fix has been made, and the case
stands in the pending list.

4.12 March C- rerun ended by the memory limit
---------------------------------------------

The first rerun of make march-tt on the final latch select, beside a CI
run on seven lanes, was ended by the kernel's out-of-memory killer after
39 minutes, since the deck with the engine holds 4.5 GB against 3.1 GB
for a whole core. It was started again once the CI run had left its whole-core
benches and held under 12 GB (675c04e, runs/march_cm_tt.log), and passed.
