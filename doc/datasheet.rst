..
   ---------------------------------------------------------------
   datasheet.rst: ikat-ninecell 16x16 9T SRAM macro datasheet
   ---------------------------------------------------------------

=========================
ikat-ninecell datasheet
=========================

1. Design
=========

ikat-ninecell is a 16-word by 16-bit synchronous SRAM macro on SKY130
(nfet_01v8 and pfet_01v8) for an always-on domain. Every bit is a
read-decoupled 9T cell. A 6T core is written through WL, BL and BLB, and a
separate read stack, gated by RWL and by the storage node QB, discharges a
single-ended read bitline RBL. Reading does not load the storage nodes,
and the read SNM stays close to the hold SNM.

All 16 columns are written and read together, one operation per rising
CLK edge, with no column multiplexer. Inputs pass transparent latches
while CLK is low and are held from the edge, which lets the address be
predecoded before the edge. A replica read bitline (RRBL) at the far end
of the rows times the output stage, and a read ends as soon as the
slowest data column has been sensed. Each pulse also ends at the falling
CLK edge, which leaves the macro idle when the clock stops.

The macro is built as shown below. The core is transistor level, and the
March C- engine beside it is synthesised logic. The test select is part
of each of the core's input latches, which has one gated input stage for
its pin, on while TM is low, and one for the engine's output, on while TM
is high. CLK, CEN, WEN, A, D and TM go straight from the pins to the
core, and no standard cell stands between a pin and a latch, so setup,
hold and read access are the same at the macro's pins and at the core's.

::

                      +------------------------------ ninecell -------------------------------+
    CEN, WEN, A, D -->|------------------------------------> ninecell_core ------+------------|--> Q[15:0]
    TM -------------->|------------------------------------>   latch select      |            |
                      |                                          ^ T_CEN, T_WEN, |            |
    RST_N ----------->|----> march_cm -------------------------- + T_A, T_D      |            |
    BIST_DONE <-------|<----   ^   ^                                             |            |
    BIST_PASS <-------|<----   |   +------------------ Q ------------------------+            |
    BIST_FAIL_ADDR <--|<----   |                                                              |
    CLK ------------->|--------+------------------------------------> CLK                     |
                      +-----------------------------------------------------------------------+

The core contains 22 input latches, the control, the row decoder with
separate WL and RWL drivers, the 16 by 16 array with its replica column,
16 write drivers, 17 read senses (16 on the data RBLs and one on RRBL) and
16 output stages.

A stored 1 keeps the read stack off. RBL then stays high and the sense
output SO stays low. The output stage drives Q to the complement of SO.
The core contains no feedback amplifier and no self-biased block, so no
stability or start-up figure applies.

Each figure in this datasheet names the run that gave it and its view.
Extracted cells means that bitcell9t and replica9t are simulated as
extracted from the drawn layout (capacitance only) and the periphery from
its schematic with estimated wire loads. The benches that instantiate
the two cells simulate them extracted. Extracted array means the whole
assembled array extracted in its own sign-off configuration.

2. Pins
=======

The macro's pins are listed in the next table. CEN, WEN, A and D are
captured at the rising CLK edge, and the self-test outputs are registered
on the falling edge.

=================== ========= ====================================================================
Pin                 Direction Function
=================== ========= ====================================================================
CLK                 input     clock, rising edge, 50 MHz nominal
RST_N               input     reset of the March C- engine, active low
TM                  input     test mode, high hands CEN, WEN, A and D to the engine
CEN                 input     chip enable, active low
WEN                 input     write enable, active low
A[3:0]              input     word address
D[15:0]             input     write data
Q[15:0]             output    read data, held until the next read, undefined before the first read
BIST_DONE           output    high once the self-test has ended
BIST_PASS           output    high at the end of a self-test with no failing read
BIST_FAIL_ADDR[3:0] output    address of the first failing read of the self-test
VDD                 supply    periphery, 1.35 V to 1.95 V
VDDA                supply    array cells and n-wells, tied to VDD in normal use
VSS                 ground    array and periphery
=================== ========= ====================================================================

3. Operation and timing
=======================

3.1 Read
--------

A read is started by CEN low and WEN high at the rising CLK edge. The
latches close, the precharge is released and the selected RWL rises. The
read bitline of every cell that holds 0 discharges and its sense trips.
RRBL falls later, its sense raises DONE, and DONE pulses SAE, which loads
the output stages. Q then holds the word read until the next read
completes. Q is undefined after power-up until the first read.

Read access is the time from CLK at the pin crossing VDD/2 to the last Q
bit entering, and staying within, 10% of its rail, with 10 fF on each Q
and CLK driven through 50 ohm with 100 ps edges. The last read of the
read_access bench at ss, 1.35 V, -40 C is shown below (read_access run of
`make datasheet-runs` at commit 675c04e, extracted cells). CLK is taken
at the macro's pin, which is the core's own. Word 15 is
read, RBL0 holds for a stored 1 and RBL1 discharges for a stored 0. The
dotted line marks Q0 and Q1 within 10% of their rails, and the traces
join the simulator's own time points.

.. image:: read_path.png
   :width: 800

3.2 Write
---------

A write is started by CEN low and WEN low at the rising CLK edge. The
write drivers are enabled at the edge and WE raises the selected WL. WL
stays high until the write timer expires or CLK falls, whichever comes
first. The write drivers are released only after all WLs are low, to
avoid pulling up the 0 bitline of a written cell while its WL is on. A
write leaves Q unchanged.

3.3 Standby
-----------

With CEN high at the rising edge nothing is pulsed. The RBLs and the
write bitlines are held at VDD and all wordlines are low. CLK may be
stopped low or high. The control state is cleared while CLK is low, so
after power-up the first falling edge, or a start with CLK low, leaves
the macro idle. The standby current is given in section 5.

3.4 Test mode
-------------

With TM high, the core's latches take CEN, WEN, A and D from the March
C- engine (T_CEN, T_WEN, T_A and one T_D for all 16 data bits). TM is
captured like CEN, with its own setup and hold (section 3.5). The release of RST_N is taken through two
registers, and a release close to a clock edge only delays the start. The
engine then runs March C- once over the 16 words, with data words of all
zeros and all ones:

- write 0 to every word,
- upwards, read 0 and write 1 at each word,
- upwards, read 1 and write 0 at each word,
- downwards, read 0 and write 1 at each word,
- downwards, read 1 and write 0 at each word,
- read 0 from every word.

This takes 160 accesses, one a cycle. The engine's registers move on the
falling CLK edge, so the core's inputs change half a cycle away from the
rise that captures them. Each read is checked on Q at the next rising
edge, where Q still holds that read. A Q that is unknown counts as a
failure. At the end BIST_DONE rises,
BIST_PASS is set if no read failed, and BIST_FAIL_ADDR holds the address
of the first failing read. The outputs hold until RST_N is asserted.

Note that the engine runs whenever RST_N is high, whatever the level of
TM. RST_N is therefore held low outside test mode to keep the engine idle.

3.5 Timing
----------

The clock runs at 50 MHz (20 ns cycle, 10 ns high). No other cycle time
has been simulated.

The whole-macro figures of the next table come from the CI run of commit
37937ee on extracted cells. The function rows write a checkerboard and
its inverse at the core's pins and read them back, and a read counts
only in a cycle in which SAE fired.

==================================================== ========== ======== ====================
Figure                                               Limit      Worst    Where
==================================================== ========== ======== ====================
Checkerboard and inverse, bits correct               512 of 512 512      every corner
Write, WL rise to storage-node flip                  3 ns       0.78 ns  ss, 1.35 V, -40 C
Written cell holds its state 2 ns after WL falls     pass       pass     every corner, 1.35 V
CLK at the pin to the selected RWL at the replica    1.4 ns     1.228 ns ss, 1.35 V, -40 C
==================================================== ========== ======== ====================

The read access at 1.35 V, the supply at which it is specified, is given
in ns in the next table for each corner (CI run of commit 37937ee,
extracted cells). The limit is 6 ns, and the stretch target of 4 ns is
met at every corner.

======= ======= =======
Corner  -40 C   125 C
======= ======= =======
tt      2.70    2.29
ss      3.49    2.84
ff      2.06    1.86
sf      2.92    2.18
fs      2.76    2.48
======= ======= =======

Read access against supply at ss, -40 C is plotted below (supply sweep
of `make datasheet-runs` at commit 675c04e, extracted cells).

.. image:: access_supply.png
   :width: 800

Setup and hold of each input at the pins are given in the next table, in
ns, at ss and sf, 1.35 V, -40 C, where each figure is worst (CI run of
commit 37937ee, extracted cells). The limit is 0.5 ns, and a negative
setup means that the input may change after the edge. The figures at
tt, ff and fs have not been rerun on the latch select.

=========== ======= =======
Figure (ns) ss      sf
=========== ======= =======
A setup     0.250   0.203
A hold      0.328   0.313
D setup     -0.016  0.031
D hold      0.328   0.328
WEN setup   0.344   0.344
WEN hold    0.344   0.328
CEN setup   0.313   0.375
CEN hold    0.313   0.313
TM setup    0.406   0.453
TM hold     -0.031  -0.078
=========== ======= =======

An input is judged on a write and a read of word 10 next to word 5, with
every address pin moving. The operation is correct when the cells take
the right value, no other WL or RWL rises above 10% of VDD, and the
selected line reaches 50% at most 50 ps later than with the input in good
time. The search steps are 15.6 ps. CEN is judged on a write, WEN on a
read and a write, and TM on a write with every input moving with it.

4. Margins
==========

The cell and read-path margins are given in the next table, from the CI
run of commit 37937ee on extracted cells, tiled into the array for the two
replica-margin rows. Read SNM and write margin are the mean minus 3 sigma
of 40 fixed-seed mismatch samples at each corner. The replica margin is
the time from the last data sense trip to SAE, over 40 samples at ss, sf
and fs, 1.35 V, -40 C and 125 C. These samples tile the separately
extracted cells, whose replica bitline carries more wire than the drawn
array's, so the drawn replica fires SAE sooner. On the drawn array's
extraction the spread row fails at fs, 1.35 V, -40 C, and a slow cell's
sense can trip after SAE rises.

================================== ========== ======== ===================
Figure                             Limit      Worst    Where
================================== ========== ======== ===================
Read SNM, RWL high                 200 mV min 400.4 mV sf, 1.35 V
Write margin, bitline sweep        150 mV min 308.0 mV fs, 1.35 V
Replica margin, mean               0 ps min   353 ps   sf, 1.35 V, 125 C
Replica margin, sigma over mean    0.2222 max 0.202    fs, 1.35 V, -40 C
Output stage holds the value read  pass       pass     240 samples
================================== ========== ======== ===================

The read butterfly at sf, 1.35 V, -40 C is shown below with the largest
square of each lobe (snm run of `make datasheet-runs` at commit 675c04e,
bitcell9t extracted). It is the nominal sample of that corner, without
mismatch, and its squares are larger than the mean minus 3 sigma in the
table.

.. image:: butterfly.png
   :width: 800

5. Standby current
==================

The standby currents are given in the next table, from the CI run of
commit 37937ee. The array's figure is per bit, with all lines at their
standby levels, taken from the worse of all 0 and all 1 stored. The
macro's figures are drawn from VDD and VDDA together with CEN high and
CLK stopped, with the engine's routed netlist (the kit's cells,
extracted) beside the core on the same VDD, held in reset, and the
core's pins driven opposite to the engine's parked outputs. They are
held to the array's limit of 50 nA a bit applied to all 256 bits. Of the
3.59 uA at ff, the engine draws 0.53 uA and the pins 0.03 uA.

======================== ======== ========= ================== ===============
Figure                   Limit    Value     Where              View
======================== ======== ========= ================== ===============
Array, per bit           50 nA    0.479 nA  ff, 1.95 V, 125 C  extracted array
Macro, CLK stopped low   12.8 uA  3.59 uA   ff, 1.95 V, 125 C  extracted cells
Macro, CLK stopped high  12.8 uA  2.13 uA   ff, 1.95 V, 125 C  extracted cells
Macro, CLK stopped low   12.8 uA  0.91 uA   tt, 1.8 V, 27 C    extracted cells
Macro, CLK stopped high  12.8 uA  0.30 uA   tt, 1.8 V, 27 C    extracted cells
======================== ======== ========= ================== ===============

Most of the macro's standby current flows in the periphery. The pull-ups
that switch in every access sit behind shared headers that are off in
standby, and the clock and LEN drivers stay on the supply at L = 0.18,
because with CLK stopped high a gated clock path would leave the latches
open.

6. Supply power and energy
==========================

The supply power with reads and writes alternating at 50 MHz is given in
the next table, from the CI run of commit 37937ee on extracted cells,
against a limit of 1 mW. It is drawn from VDD and VDDA together and
averaged over eight whole cycles, one access a cycle. The
energy per access is that power multiplied by the 20 ns cycle, which
makes it the mean over a read cycle and a write cycle.

=========================== ========= ================
Figure                      Value     Where
=========================== ========= ================
Supply power                0.259 mW  tt, 1.8 V, 27 C
Energy per access           5.17 pJ   tt, 1.8 V, 27 C
=========================== ========= ================

The energy of a read and of a write alone, as the model takes them from
the block runs of its bench at each corner, is given in the next table
(CI run of commit 37937ee, model bench, extracted cells).

====================== ====== ====== ====== ====== ======
Energy (pJ)            tt     ss     ff     sf     fs
====================== ====== ====== ====== ====== ======
Read                   6.22   3.20   8.57   3.10   8.35
Write                  3.65   1.93   4.98   1.86   4.93
====================== ====== ====== ====== ====== ======

7. Data retention voltage
=========================

The data retention voltage is the lowest VDDA at which both lobes of the
hold butterfly of bitcell9t stay open, stepped down by 25 mV with the
bitlines at VDD. Its stretch target is 0.8 V at 27 C, typical. The next
table gives the typical figure from the CI run of commit 37937ee and the
highest figures of the 13 crossings of process, supply and temperature
from `make crossings` at commit bfd05c5, all on the extracted cell.

============================================================ =======
Where                                                        Value
============================================================ =======
tt, 1.8 V, 27 C, nominal                                     0.175 V
sf, 1.35 V and 1.95 V, -40 C, nominal                        0.500 V
sf, 1.35 V and 1.95 V, -40 C, worst of 3 mismatch samples    0.525 V
============================================================ =======

VDDA is tied to VDD in normal use. A retention mode that lowers VDDA
through a header is not built.

8. Area and layout
==================

The array is drawn in Magic from the kit's device generators under the
ordinary logic rules. In the CI run of commit 37937ee it was clean in
KLayout's DRC deck and Magic's full rules, and netgen LVS matched 2,651
devices. The sizes on the cells' frames are given in the
next table.

========================= ================ ========
Item                      Size (um)        Area
========================= ================ ========
bitcell9t                 4.50 x 4.38      19.7 um2
replica9t                 12.20 x 4.38     53.4 um2
Array with replica column 96.4 x 70.6      6,805 um2
Array, per bit                             26.6 um2
========================= ================ ========

Each replica9t holds four read stacks of the data cell's own devices in
parallel. The replica column holds one active replica9t a row and six
dummy cells with their RWL tied low. The March C- engine, placed and
routed by the stock OpenROAD flow, takes 180 cells and 2,211 um2 (flow
bench of the CI run of commit 37937ee). The periphery of the core
is not drawn, so the area of the whole macro is not known. The bitcell, the replica stack and the array are
shown below (`make png`).

.. image:: bitcell9t.png
   :width: 320

.. image:: replica9t.png
   :width: 240

.. image:: array.png
   :width: 800

9. Views
========

The views delivered with the macro are listed in the next table.

=========================== ========================================= ===================================================
View                        Source                                    Use
=========================== ========================================= ===================================================
SPICE subcircuits           spice/, one hand-written block a file,    every bench, periphery with estimated wire loads
                            array and core typed out by array.py
                            and core.py
Extracted leaf cells        bitcell9t and replica9t, drawn by         every bench that instantiates them, extracted by
                            layout/array.tcl                          signoff (capacitance only)
Extracted array             the array, drawn by layout/array.tcl      DRC, LVS and standby leakage of the array
Real-number model           rtl/ninecell_model.sv                     system simulation, timing and energy from block
                                                                      runs at the corner
Engine and wrapper RTL      rtl/march_cm.sv, rtl/ninecell.sv          March C- engine and macro top
Flow                        Yosys and OpenROAD on sky130_fd_sc_hd     engine, timed at ss_n40C_1v35 and
                                                                      ff_n40C_1v95 with a 5% derate
=========================== ========================================= ===================================================

The model, the logic and the flow gave the figures in the next table
(CI run of commit 37937ee). The model's read access is the sum of its
clock buffer, decode, read bitline, replica lag and output stage delays,
each taken from block runs at the corner, and is compared with the full
read path of the core on extracted cells at the same corner.

=========================================================== ======== =========================
Figure                                                      Limit    Value
=========================================================== ======== =========================
Model read access against the core, worst corner            15%      0.65% (fs)
Full March C- against the model, every corner               0        0 failures
March C- engine testbench, Icarus and Verilator             0        0 failures (9 cases each)
Engine outputs unknown after reset, Icarus                  0        0
Routed engine, setup slack, ss_n40C_1v35, 5% derate         0 ns min 2.216 ns
Routed engine, hold slack, ff_n40C_1v95, 5% derate          0 ns min 0.174 ns
Routing violations                                          0        0
=========================================================== ======== =========================

The model's read access at each corner is given in the next table, in ns,
at the corner's own supply and temperature.

=========================== ====== ====== ====== ====== ======
Figure (ns)                 tt     ss     ff     sf     fs
=========================== ====== ====== ====== ====== ======
Model read access           1.263  3.496  1.002  2.919  1.216
Core, full read path        1.258  3.491  0.997  2.924  1.208
=========================== ====== ====== ====== ====== ======

