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
