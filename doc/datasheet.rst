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
March C- engine and test mux around it are synthesised logic. The path
from the pins through the mux to the core is combinational, so a normal
access is captured at its own CLK edge. Q bypasses the mux. CLK reaches
the core and the engine through a leg of the mux of its own, built of
nand2b and nand2 gates like the data legs but larger, because it drives
the core's clock buffer, so the mux delay largely cancels in the setup
and hold at the pins.

::

                      +------------------------------ ninecell -------------------------------+
    CEN, WEN, A, D -->|------------------> test mux ----------> ninecell_core ---+-------------|--> Q[15:0]
    TM -------------->|------------------>   select                  ^          |             |
                      |                        ^                     |          |             |
    RST_N ----------->|----> march_cm ---------+ test side           |          |             |
    BIST_DONE <-------|<----   ^   ^                                 |          |             |
    BIST_PASS <-------|<----   |   +------------------ Q ------------|----------+             |
    BIST_FAIL_ADDR <--|<----   |                                     |                        |
    CLK ------------->|-> leg -+-------------------------------------+                        |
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
`make datasheet-runs` at commit 5bbe118, extracted cells). CLK is taken at
the macro's pin, so the delay of the test mux's clock leg is included. Word 15 is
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

With TM high, CEN, WEN, A and D of the core come from the March C- engine
through the test mux. The release of RST_N is taken through two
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
TM must move only while CLK is low, because both legs of the clock leg
carry CLK and a change while CLK is high can cut a clock pulse short.

3.5 Timing
----------

The clock runs at 50 MHz (20 ns cycle, 10 ns high). No other cycle time
has been simulated.

The whole-macro figures of the next table come from the CI run of commit
0a254b0 on extracted cells. The function rows write a checkerboard and
its inverse through the test mux and the core and read them back, and a
read counts only in a cycle in which SAE fired.

==================================================== ========== ======== ====================
Figure                                               Limit      Worst    Where
==================================================== ========== ======== ====================
Checkerboard and inverse, bits correct               512 of 512 512      every corner
Write, WL rise to storage-node flip                  3 ns       0.78 ns  ss, 1.35 V, -40 C
Written cell holds its state 2 ns after WL falls     pass       pass     every corner, 1.35 V
CLK at the core to the selected RWL at the replica   1.4 ns     1.328 ns ss, 1.35 V, -40 C
==================================================== ========== ======== ====================

The read access at 1.35 V, the supply at which it is specified, is given
in ns in the next table for each corner (CI run of commit 0a254b0,
extracted cells). The limit is 6 ns, and the stretch target of 4 ns is
missed at ss, -40 C alone.

======= ======= =======
Corner  -40 C   125 C
======= ======= =======
tt      3.59    3.05
ss      4.69    3.80
ff      2.75    2.48
sf      3.91    2.95
fs      3.57    3.23
======= ======= =======

Read access against supply at ss, -40 C is plotted below (supply sweep
of `make datasheet-runs` at commit 5bbe118, extracted cells).

.. image:: access_supply.png
   :width: 800

Setup and hold of each input at the macro's pins, through the test mux
and its clock leg, are given in the next table, in ns, at each corner's
own supply and temperature (tt 1.8 V, 27 C, ss and sf 1.35 V, -40 C, ff
and fs 1.95 V, 125 C) and at ff, 1.95 V, -40 C, the fast corner of the
engine's flow. The ss and sf columns come from the CI run of commit
0a254b0 and the others from `make setup-hold` on the benches of commit
ad92239, all on extracted cells. The limit is 0.5 ns, and a negative
setup means that the input may change after the edge.

=========== ======= ======= ======= ======= ======= ==========
Figure (ns) tt      ss      ff      sf      fs      ff, -40 C
=========== ======= ======= ======= ======= ======= ==========
A setup     0.000   0.156   -0.016  0.188   0.000   0.000
A hold      0.125   0.344   0.094   0.328   0.109   0.094
D setup     -0.047  -0.109  -0.047  -0.063  -0.078  -0.031
D hold      0.141   0.344   0.094   0.328   0.125   0.094
WEN setup   0.047   0.297   0.031   0.281   0.031   0.031
WEN hold    0.141   0.344   0.094   0.328   0.125   0.094
CEN setup   0.063   0.281   0.016   0.313   0.016   0.031
CEN hold    0.063   0.328   0.063   0.328   0.016   0.047
=========== ======= ======= ======= ======= ======= ==========

An input is judged on a write and a read of word 10 next to word 5, with
every address pin moving. The operation is correct when the cells take
the right value, no other WL or RWL rises above 10% of VDD, and the
selected line reaches 50% at most 50 ps later than with the input in good
time. The search steps are 15.6 ps. CEN is judged on a write, WEN on a
read and a write.

4. Margins
==========

The cell and read-path margins are given in the next table, from the CI
run of commit 0a254b0 on extracted cells. Read SNM and write margin are
the mean minus 3 sigma of 40 fixed-seed mismatch samples at each corner.
The replica margin is the time from the last data sense trip to SAE, over
40 samples at ss, sf and fs, 1.35 V, -40 C and 125 C. A sigma of at most
0.2222 of a positive mean puts the mean minus 4.5 sigma at or above zero,
which covers a 4-sigma-slow cell against a 2-sigma-fast replica.

================================== ========== ======== ===================
Figure                             Limit      Worst    Where
================================== ========== ======== ===================
Read SNM, RWL high                 200 mV min 400.4 mV sf, 1.35 V
Write margin, bitline sweep        150 mV min 308.0 mV fs, 1.35 V
Replica margin, mean               0 ps min   786 ps   sf, 1.35 V, 125 C
Replica margin, sigma over mean    0.2222 max 0.122    fs, 1.35 V, -40 C
Output stage holds the value read  pass       pass     240 samples
================================== ========== ======== ===================

The read butterfly at sf, 1.35 V, -40 C is shown below with the largest
square of each lobe (snm run of `make datasheet-runs` at commit 5bbe118,
bitcell9t extracted). It is the nominal sample of that corner, without
mismatch, and its squares are larger than the mean minus 3 sigma in the
table.

.. image:: butterfly.png
   :width: 800

5. Standby current
==================

The standby currents are given in the next table, from the CI run of
commit 0a254b0. The array's figure is per bit, with all lines at their
standby levels, taken from the worse of all 0 and all 1 stored. The
macro's figures are drawn from VDD and VDDA together with CEN high and
CLK stopped, and are held to the array's limit of 50 nA a bit applied to
all 256 bits.

======================== ======== ========= ================== ===============
Figure                   Limit    Value     Where              View
======================== ======== ========= ================== ===============
Array, per bit           50 nA    0.481 nA  ff, 1.95 V, 125 C  extracted array
Macro, CLK stopped low   12.8 uA  2.78 uA   ff, 1.95 V, 125 C  extracted cells
Macro, CLK stopped high  12.8 uA  2.06 uA   ff, 1.95 V, 125 C  extracted cells
Macro, CLK stopped low   12.8 uA  0.41 uA   tt, 1.8 V, 27 C    extracted cells
Macro, CLK stopped high  12.8 uA  0.27 uA   tt, 1.8 V, 27 C    extracted cells
======================== ======== ========= ================== ===============

Most of the macro's standby current flows in the periphery. The pull-ups
that switch in every access sit behind shared headers that are off in
standby, and the clock and LEN drivers stay on the supply at L = 0.18,
because with CLK stopped high a gated clock path would leave the latches
open.

6. Supply power and energy
==========================

The supply power with reads and writes alternating at 50 MHz is given in
the next table, from the CI run of commit 0a254b0 on extracted cells,
against a limit of 1 mW. It is drawn from VDD and VDDA together, test mux
included, and averaged over eight whole cycles, one access a cycle. The
energy per access is that power multiplied by the 20 ns cycle, which
makes it the mean over a read cycle and a write cycle.

=========================== ========= ================
Figure                      Value     Where
=========================== ========= ================
Supply power                0.253 mW  tt, 1.8 V, 27 C
Energy per access           5.07 pJ   tt, 1.8 V, 27 C
=========================== ========= ================

The energy of a read and of a write alone, as the model takes them from
the block runs of its bench at each corner, is given in the next table
(CI run of commit 0a254b0, model bench, extracted cells). The block runs
leave out the test mux.

====================== ====== ====== ====== ====== ======
Energy (pJ)            tt     ss     ff     sf     fs
====================== ====== ====== ====== ====== ======
Read                   5.74   2.92   7.61   2.82   7.52
Write                  3.66   1.93   4.86   1.85   4.88
====================== ====== ====== ====== ====== ======

7. Data retention voltage
=========================

The data retention voltage is the lowest VDDA at which both lobes of the
hold butterfly of bitcell9t stay open, stepped down by 25 mV with the
bitlines at VDD. Its stretch target is 0.8 V at 27 C, typical. The next
table gives the typical figure from the CI run of commit 0a254b0 and the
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
ordinary logic rules. In the CI run of commit 0a254b0 it was clean in
KLayout's DRC deck and Magic's full rules, and netgen LVS matched 2,448
devices and 83 ports. The sizes on the cells' frames are given in the
next table.

========================= ================ ========
Item                      Size (um)        Area
========================= ================ ========
bitcell9t                 4.50 x 4.38      19.7 um2
replica9t                 3.20 x 4.38      14.0 um2
Array with replica column 81.6 x 70.6      5,760 um2
Array, per bit                             22.5 um2
========================= ================ ========

Each row pitch of the replica column holds the active replica stack and
two dummy stacks. The March C- engine and test mux, placed and routed by
the stock OpenROAD flow, take 251 cells and 2,227 um2 at 43% utilisation
(flow bench of the CI run of commit 5bbe118). The periphery of the core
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
Engine and wrapper RTL      rtl/march_cm.sv, rtl/ninecell.sv          March C- engine, test mux and macro top
Flow                        Yosys and OpenROAD on sky130_fd_sc_hd     engine and test mux, timed at ss_n40C_1v35 and
                                                                      ff_n40C_1v95 with a 5% derate
=========================== ========================================= ===================================================

The model, the logic and the flow gave the figures in the next table
(CI run of commit 0a254b0). The model's read access is the sum of its
clock buffer, decode, read bitline, replica lag and output stage delays,
each taken from block runs at the corner, and is compared with the full
read path of the core on extracted cells at the same corner.

=========================================================== ======== =========================
Figure                                                      Limit    Value
=========================================================== ======== =========================
Model read access against the core, worst corner            15%      0.67% (ff)
Full March C- against the model, every corner               0        0 failures
March C- engine testbench, Icarus and Verilator             0        0 failures (9 cases each)
Engine and mux outputs unknown after reset, Icarus          0        0
Routed engine and mux, setup slack, ss_n40C_1v35, 5% derate 0 ns min 1.86 ns
Routed engine and mux, hold slack, ff_n40C_1v95, 5% derate  0 ns min 0.081 ns
Routing violations                                          0        0
=========================================================== ======== =========================

The model's read access at each corner is given in the next table, in ns,
at the corner's own supply and temperature. The core's figure here has
no test mux in front, so it lacks the clock leg that the read access of
section 3.5 includes.

=========================== ====== ====== ====== ====== ======
Figure (ns)                 tt     ss     ff     sf     fs
=========================== ====== ====== ====== ====== ======
Model read access           1.526  4.239  1.208  3.515  1.456
Core, full read path        1.521  4.239  1.200  3.523  1.447
=========================== ====== ====== ====== ====== ======

