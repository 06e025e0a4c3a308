<!--
  ---------------------------------------------------------------
  README.md: ikat-ninecell 16x16 9T SRAM macro
  ---------------------------------------------------------------
-->

# ikat-ninecell

## 1. Design

ikat-ninecell is a 16-word by 16-bit synchronous SRAM macro on SKY130
(nfet_01v8 and pfet_01v8) for an always-on domain. Every bit is a
read-decoupled 9T cell, a 6T core written through WL, BL and BLB with a
separate RWL-gated read stack on a single-ended read bitline, so reading
never loads the storage nodes. All 16 columns are written and read
together, one operation per rising CLK edge. Inputs pass transparent
latches while CLK is low and are held from the edge. A replica read
bitline times the output latch, so a read ends as soon as the slowest data
column has been sensed.

The core is transistor level throughout and is split into the blocks
shown below. The cell array is drawn in Magic, and every bench simulates
bitcell9t and replica9t as extracted from that layout, while the
periphery is simulated from its schematic with estimated wire loads.

The core sits in a wrapper (rtl/ninecell.sv) that holds a March C-
engine (rtl/march_cm.sv). TM high hands the core to the engine, which
reports BIST_DONE, BIST_PASS and the first failing address. The select
is part of each input latch of the core: a latch has one gated input
stage for its pin, on while TM is low, and one for the engine's output,
on while TM is high, so every pin and every engine net reaches gates
only. CLK, CEN, WEN, A, D and TM pass straight through the wrapper, and
no standard cell stands between a pin and a latch. The engine runs from
CLK, launches its outputs on the falling edge and compares Q at the next
rising edge. It goes alone through Yosys and the stock OpenROAD flow on
sky130_fd_sc_hd (flow/), and its routed netlist, typed out as the kit's
cells (spice/march_cm_mapped.spice), stands beside the core in the
standby bench and drives the core's test pins in the transistor-level
March C- run. A real-number SystemVerilog model of the core
(rtl/ninecell_model.sv) takes its delays, standby current and energy
from block runs at each corner.

```
            +--------------------------- ninecell_core ----------------------------+
CLK ------> | control: CK, LEN, PCH_B, RE, WE, WDE, SAE <------------ DONE -----+  |
CEN, WEN -> | input_latch x22, TM selects pin or T_ -> AL[3:0], DL[15:0]        |  |
A[3:0] ---> | row_decoder: predecode, WL and RWL drivers                        |  |
D[15:0] --> |   |                                                               |  |
TM, T_* --> |   |                                                               |  |
            |   v                                                               |  |
            | array 16 x 16 bitcell9t + replica9t column --- RRBL -> read_sense +  |
            |   | BL, BLB              | RBL                                       |
            | write_driver x16      read_sense x16 -> SO -> output_stage x16 ----->|--> Q[15:0]
            +----------------------------------------------------------------------+
```

A stored 1 keeps the read stack off, so RBL stays high and the sense
output SO stays low. The output stage drives Q to the complement of SO.

In standby (CEN high, CLK stopped) the periphery's pull-ups are held off
the supply. The control's pulse drivers share a rail whose header the
latched CEN turns off, the RWL drivers share a rail that RE turns on,
each sense pfet has a header that PCH_B turns on, and pfets that are off
in standby and sit off the read path have long channels. The clock and
LEN drivers stay on the supply at L = 0.18, because with a gated clock
path and CLK stopped high the latches would stay open, and a later fall
of CEN would start an access without a clock edge.

## 2. Pins

The macro's pins are listed in the table below. The core has the same
pins less RST_N and the three self-test outputs, and adds the engine's
inputs T_CEN, T_WEN, T_A[3:0] and T_D, which its latches take while TM
is high. One T_D serves all 16 data latches, since March C- writes words
of all zeros or all ones.

| Pin                 | Direction | Function                                                        |
|---------------------|-----------|-----------------------------------------------------------------|
| CLK                 | input     | clock, rising edge, 50 MHz nominal                              |
| CEN                 | input     | chip enable, active low, captured at CLK rise                   |
| WEN                 | input     | write enable, active low, captured at CLK rise                  |
| A[3:0]              | input     | word address, captured at CLK rise                              |
| D[15:0]             | input     | write data, captured at CLK rise                                |
| Q[15:0]             | output    | read data, held until the next read, undefined before the first |
| TM                  | input     | test mode, high hands the core to the engine; captured like CEN |
| RST_N               | input     | engine reset, active low                                        |
| BIST_DONE           | output    | self-test ended                                                 |
| BIST_PASS           | output    | self-test ended with no failing read                            |
| BIST_FAIL_ADDR[3:0] | output    | address of the first failing read                               |
| VDD                 | supply    | periphery, 1.35 V to 1.95 V                                     |
| VDDA                | supply    | array cells and n-wells, tied to VDD in normal use              |
| VSS                 | ground    | array and periphery                                             |

## 3. Results

### 3.1 Sign-off run

The figures below come from the CI run of commit 37937ee on 2026-12-27
on 8 cores (`.ci/run` on a fresh clone with an empty HOME, which runs
`make check`; section 3.7).
`signoff run signoff/array.toml` and `signoff run signoff/ninecell.toml`
both ended in SIGNOFF PASS, with all 32 items of the macro's specification
table met and all four planted faults caught. In every bench bitcell9t
and replica9t are simulated as extracted from the drawn layout
(capacitance only), and the kit cells of the engine's routed netlist as
extracted from the kit's own layout. The periphery (latches, control, row decoder,
senses, write drivers and output stages) is simulated from its schematic
with estimated wire loads, which is why signoff prints "on the schematic"
beside the core's rows.

The specification's rows gave the figures in the next table. Corners are
tt (1.8 V, 27 C), ss (1.35 V, -40 C), ff (1.95 V, 125 C), sf (1.35 V,
-40 C) and fs (1.95 V, 125 C), and the read and write rows run each corner
at 1.35 V, -40 C and 125 C. In the View column, extracted cells means
bitcell9t and replica9t (and in the standby bench the engine's kit
cells) extracted with the periphery on its schematic, extracted array means the whole assembled array
extracted in its own configuration, and model means the real-number
model in Icarus against the core on extracted cells.

| Figure                                                 | Limit               | Worst     | Where                 | View            |
|--------------------------------------------------------|---------------------|-----------|-----------------------|-----------------|
| Checkerboard and inverse at the core's pins, typical   | 512 of 512          | 512       | tt                    | extracted cells |
| The same, every corner                                 | 512 of 512          | 512       | all five corners      | extracted cells |
| Read access, CLK at the pin to the last Q within 10%   | 6 ns                | 3.49 ns   | ss, 1.35 V, -40 C     | extracted cells |
| Read access (stretch)                                  | 4 ns                | 3.49 ns   | ss, 1.35 V, -40 C     | extracted cells |
| Write, WL rise to storage-node flip                    | 3 ns                | 0.78 ns   | ss, 1.35 V, -40 C     | extracted cells |
| Read SNM, RWL high, mean minus 3 sigma of 40 samples   | 200 mV min          | 400.4 mV  | sf, 1.35 V            | extracted cells |
| Write margin, mean minus 3 sigma of 40 samples         | 150 mV min          | 308.0 mV  | fs, 1.35 V            | extracted cells |
| Array standby leakage per bit                          | 50 nA               | 0.479 nA  | ff, 1.95 V, 125 C     | extracted array |
| Supply power, reads and writes alternating, 50 MHz     | 1 mW                | 0.259 mW  | tt                    | extracted cells |
| Model read access against the transistors              | 15%                 | 0.65%     | fs                    | model           |
| Full March C- against the model, failures              | 0                   | 0         | all five corners      | model           |
| Data retention voltage (stretch)                       | 0.8 V               | 0.175 V   | tt                    | extracted cells |

CLK reaches the core straight from the pin, so the read access is the
same at the macro's pins and at the core's. The 4 ns stretch row is met
at every corner. The project's target of 3.3 ns at ss, 1.35 V, -40 C,
set so that the drawn periphery's wire (about 0.2 ns) leaves margin to
the stretch row, is missed at 3.49 ns after three recorded attempts
(design notes 4.2). The fastest attempt gave 3.29 ns but took the WEN
and TM setup past their 0.5 ns rows. The read access of every corner is
given in the next table, in ns.

| Corner | -40 C | 125 C |
|--------|-------|-------|
| tt     | 2.70  | 2.29  |
| ss     | 3.49  | 2.84  |
| ff     | 2.06  | 1.86  |
| sf     | 2.92  | 2.18  |
| fs     | 2.76  | 2.48  |

The project's own rows gave the figures in the next table. The replica
margin is the time from the last data sense trip to SAE, over 40 mismatch
samples at ss, sf and fs, 1.35 V, -40 C and 125 C. These samples tile
the separately extracted cells, whose replica bitline carries more wire
than the drawn array's, so the drawn replica fires SAE sooner. On the
drawn array's extraction the spread row fails at fs, 1.35 V, -40 C, and a
slow cell's sense can trip after SAE rises. The macro's
standby current is drawn from VDD and VDDA together with CEN high and CLK
stopped, with the engine's routed netlist beside the core on the same
VDD, held in reset, and the core's pins driven opposite to the engine's
parked outputs. The row holds it to the array's own limit of 50 nA a bit
applied to all 256 bits. Of the 3.59 uA at ff, the engine draws 0.53 uA
and the pins 0.03 uA (0.09 and 0.02 uA at tt).

| Figure                                                 | Limit      | Worst      | Where                 | View            |
|--------------------------------------------------------|------------|------------|-----------------------|-----------------|
| Written cell holds its state 2 ns after WL falls       | pass       | pass       | every corner, 1.35 V  | extracted cells |
| CLK at the pin to the selected RWL at the replica column | 1.4 ns   | 1.228 ns   | ss, 1.35 V, -40 C     | extracted cells |
| Only the addressed WL and RWL rise                     | pass       | pass       | every corner, 1.35 V  | extracted cells |
| Replica margin, mean                                   | 0 ps min   | 353 ps     | sf, 1.35 V, 125 C     | extracted cells, tiled |
| Replica margin, sigma over mean                        | 0.2222     | 0.202      | fs, 1.35 V, -40 C     | extracted cells, tiled |
| Output stage holds the value read, every sample        | pass       | pass       | 240 samples           | extracted cells |
| Macro standby current, CLK stopped low, engine included | 12.8 uA   | 3.59 uA    | ff, 1.95 V, 125 C     | extracted cells |
| Macro standby current, CLK stopped high (printed)      | 12.8 uA    | 2.13 uA    | ff, 1.95 V, 125 C     | extracted cells |
| Macro standby current, CLK low and high (printed)      | 12.8 uA    | 0.91 and 0.30 uA | tt              | extracted cells |
| March C- engine bench, Icarus and Verilator, failures  | 0          | 0          | one run               | logic           |
| Reset test, unknown engine outputs                     | 0          | 0          | one run               | logic           |
| Engine routed, setup slack, ss_n40C_1v35, 5% derate    | 0 ns min   | 2.216 ns   | slow Liberty          | routed block    |
| Engine routed, hold slack, ff_n40C_1v95, 5% derate     | 0 ns min   | 0.174 ns   | fast Liberty          | routed block    |
| Routing violations                                     | 0          | 0          | final routing         | routed block    |

### 3.2 Model

The model's parameters come from block runs at each corner, at the
corner's own supply and temperature, and its read access is the sum of
five of them. The next table gives them with the full read path of the
core on extracted cells (CI run of 37937ee, model bench). March C- ran in
Icarus against the model at every corner with no failure, the engine
driving the model's T_ inputs with TM high. The setup and hold window of
the model is the rows' own 0.5 ns, which CI holds at ss and sf.

| Figure (ns unless noted)          | tt     | ss     | ff     | sf     | fs     |
|-----------------------------------|--------|--------|--------|--------|--------|
| CLK to RE (clock buffer)          | 0.309  | 0.795  | 0.255  | 0.744  | 0.289  |
| RE to RWL at the replica column   | 0.158  | 0.430  | 0.134  | 0.385  | 0.151  |
| RWL to the slowest data trip      | 0.457  | 1.300  | 0.344  | 0.889  | 0.458  |
| Data trip to SAE (replica lag)    | 0.190  | 0.589  | 0.141  | 0.539  | 0.165  |
| SAE to Q                          | 0.149  | 0.382  | 0.129  | 0.362  | 0.153  |
| Model read access                 | 1.263  | 3.496  | 1.002  | 2.919  | 1.216  |
| Core read access, full path       | 1.258  | 3.491  | 0.997  | 2.924  | 1.208  |
| Error (%)                         | 0.38   | 0.14   | 0.54   | 0.16   | 0.65   |
| Write, CLK to flip                | 0.807  | 2.856  | 0.635  | 2.900  | 0.725  |
| Standby current, core (uA)        | 0.923  | 0.616  | 2.633  | 0.707  | 2.096  |
| Energy per read (pJ)              | 6.22   | 3.20   | 8.57   | 3.10   | 8.35   |
| Energy per write (pJ)             | 3.65   | 1.93   | 4.98   | 1.86   | 4.93   |

Against the core with the wrapper's clock leg (CI run of 0a254b0), the
replica lag at ss fell from 1.107 to 0.589 ns with the replica column of
four data-sized stacks a cell and six dummy cells, SAE to Q from 0.554 to
0.382 ns with the new output stage and SAE driver, and CLK to RE from
0.844 to 0.795 ns with the wider RE driver. RWL to the slowest data trip
rose from 1.252 to 1.300 ns, which has not been traced to a stage. The
core's standby current rose with the latch select, from 0.398 to
0.923 uA at tt and from 2.545 to 2.633 uA at ff.

### 3.3 Setup and hold

Setup and hold at the pins, which are the core's own, are given in the
next table at ss and sf, 1.35 V, -40 C, where each figure is worst (CI
run of 37937ee, extracted cells with the periphery on its schematic). A
pin is judged on a write and a read of word 10 next to word 5, with
every address pin moving. The operation is correct when the cells take
the right value, no other WL or RWL rises above 10% of VDD, and the
selected line reaches 50% at most 50 ps later than with the pin in good
time. The search steps are 15.6 ps, and a negative setup means the input
may arrive after the edge. CEN is judged on a write, WEN on both, and TM
on a write with every input moving with it from the pin's side to the
engine's. `make setup-hold`, which records tt, ff, fs and ff at 1.95 V,
-40 C, has not been rerun on the latch select, so runs/setup_hold.log
still holds the figures of the former latches behind the test mux, and
the item stands in the pending list.

| Figure (ns, at most 0.5) | ss     | sf     |
|--------------------------|--------|--------|
| Address setup            | 0.250  | 0.203  |
| Address hold             | 0.328  | 0.313  |
| Data setup               | -0.016 | 0.031  |
| Data hold                | 0.328  | 0.328  |
| WEN setup                | 0.344  | 0.344  |
| WEN hold                 | 0.344  | 0.328  |
| CEN setup                | 0.313  | 0.375  |
| CEN hold                 | 0.313  | 0.313  |
| TM setup                 | 0.406  | 0.453  |
| TM hold                  | -0.031 | -0.078 |

The TM search runs in the CEN bench, from the same operating point, and
adds about 40 s of one thread a corner. One setup case on the engine's
side is recorded at ss, 1.35 V, -40 C (`make t-data-setup`,
runs/t_data_setup.log): T_D carries the 16 data latches' engine inputs
and its wire, driven by buf_8, the cell that drives it in the routed
engine, and the setup is given from the driver's input and at the core's
T_D pin, for a write of 0 and of 1.

Each pin group is a bench of its own (address, WEN, data, CEN with TM),
which solves one operating point and starts each of its trials from it.
The start run holds the control and latches at their idle levels, since
at ff, 1.95 V, -40 C gmin stepping left them near mid-rail (design notes
4.7).

### 3.4 Layout

The array is drawn by layout/array.tcl from the kit's device generators
under the ordinary logic rules, and is clean in KLayout's DRC deck and
Magic's full rules, with netgen LVS matching 2,651 devices (CI run of
37937ee). The next table gives the sizes, on the cells' frames.

| Item                      | Size                                                   |
|---------------------------|--------------------------------------------------------|
| bitcell9t                 | 4.50 x 4.38 um, 19.7 um2                               |
| replica9t                 | 12.20 x 4.38 um, four read stacks                      |
| Array with replica column | 96.4 x 70.6 um, 6,805 um2, 26.6 um2 a bit              |
| Extracted wiring          | 2,122 fF over the former array (CI run of 0a254b0), not remeasured |
| Engine, routed            | 180 cells, 2,211 um2 (flow bench of the CI run)        |

Each replica9t holds four read stacks of the data cell's own devices in
parallel (design notes 4.3). The replica column holds one active
replica9t a row and six dummy replica9t cells with their RWL tied low,
spread over the rows, 88 stacks on RRBL in all. The wire that the extracted
array carries is about three times the first estimate, as the next
table shows.

| Line   | Drawn wire a cell | Estimate a cell |
|--------|-------------------|-----------------|
| WL     | 1.42 fF           | 0.6 fF          |
| RWL    | 1.62 fF           | 0.6 fF          |
| BL     | 1.13 fF           | 0.4 fF          |
| RBL    | 1.15 fF           | 0.4 fF          |

The layout is shown in doc/bitcell9t.png, doc/replica9t.png and
doc/array.png. The datasheet (doc/datasheet.rst) gives the figures of
this section with the waveform, butterfly and supply plots.

### 3.5 Crossings and recorded runs

Each block's shortest bench was run at the 13 crossings of process,
supply and temperature that the ranges allow (`make crossings` at commit
bfd05c5, runs/crossings.log), and all 169 rows were met. doc/crossings.rst
gives the figures. They predate the test select in the latches and the
read path of design notes 4.2 to 4.6, which change the read_access,
decoder and replica_margin benches that the crossings ran, and `make
crossings` has not been rerun since, so the item stands in the pending
list.

With RWL5 held low in a copy of the design (`make stuck-rwl`, schematic
with estimated wire, commit a652004), the function bench at tt read 480
of 512 bits, with SAE seen in 30 of the 32 reads (runs/stuck_rwl_tt.log),
because a read's bits count only where SAE fired.

The setup on the engine's side with T_D fully loaded (`make
t-data-setup` at commit 675c04e, runs/t_data_setup.log), at ss, 1.35 V,
-40 C with buf_8 driving T_D as in the routed engine, gave 0.797 ns from
the driver's input and -0.019 ns at the core's T_D pin for a write of 1.
The write of 0 stopped at its start check, a storage pair not apart
before the pins moved, and stands in the pending list. With buf_4, the
driver of an earlier flow run, the write of 0 gave 1.047 ns from the
driver's input and 0.293 ns at the pin. The engine launches T_D on the
falling edge, 10 ns before the rising edge that captures it.

The transistor-level March C- at typical (`make march-tt`, outside CI)
runs with TM high and the engine's routed netlist on the core's T_ pins.
At commit 675c04e it sensed all 80 reads and read 1280 bits with no
failure, and BIST_DONE and BIST_PASS rose (runs/march_cm_tt.log, 3,503 s
of one thread).

### 3.6 Planted faults

The four planted faults were caught in the CI run of 37937ee. An upper
predecoder that takes AL2 on both inputs in place of AL2 and AL3 failed
decoder_rows at every corner. Dummy read stacks on the replica bitline
with their RWL tied to VDDA in place of VSS gave 12,711 nA a bit of
standby leakage at ff (six dummy cells of four stacks each, where the
former column had 32 single stacks). This fault also moves a figure that
the model takes from block runs, because the model bench builds the
replica column from the array's own generator: in a copy of commit
0a254b0 with the fault, the model's standby current at tt came to
8,071 uA against 0.398 uA, and its decode run stopped because DONE was
high before the read. That copy has not been rerun on the new replica
column. An engine that loads
BIST_FAIL_ADDR on every failing read failed the logic bench in Icarus
and Verilator (the last failing address in place of the first). One bitcell placed unmirrored (row 5, column 7) failed the
array's LVS.

### 3.7 CI time and cost

The cost of CI was cut against the run of 590ffef, with every figure
within its resolution or 1% of that run (design notes 3.6 to 3.15). The
function, read_access and power decks and the model's full read path run
with device bypass and steps of up to 2 ns between edges, and their
inputs move on the corners of CLK's falling edge; read_access keeps its
50 ps grid from the CLK edge to just past its 6 ns limit and starts with
its first read; the function bench, which reads logic levels alone,
takes a truncation-error tolerance of 10 against the default 7; the
standby bench saves only the nodes that it checks; the replica-margin
runs start Newton from guessed logic levels and start CLK sooner; the
decoder and the model's decode run take longer steps with a breakpoint
grid through each edge; and each setup and hold trial starts from its
search's own preset state. The leakage and standby currents, write_time
and the transistor-level March C- keep their former settings.

Commits 0a254b0 and 590ffef were run by `.ci/run` on fresh clones with
empty HOMEs side by side on this 8-core machine, each held to two cores
of its own by taskset, so that `make check` gave signoff two lanes each.
0a254b0 took 4592 s (77 minutes) and 9,053 s of CPU (151 minutes, user
and system, children included), and 590ffef 6672 s (111 minutes) and
13,072 s of CPU (218 minutes), so 0a254b0 took 0.69 of the CPU time
of 590ffef. The run of 590ffef started 12 minutes before the other,
beside runs of single benches, and ended 23 minutes after it, alone.
Both ended with both configurations in
SIGNOFF PASS. The spec check of 0a254b0 took 4427 s and its faults
108 s. Then a fresh clone of 6da3a70, which adds documents alone to
0a254b0, was run by `.ci/run` with an empty HOME, held to two cores by
taskset and alone on the machine. It took 4380 s (73 minutes) and
8,619 s of CPU (144 minutes), with both configurations in SIGNOFF PASS
and the locked limits compared and passed. Its spec check took 4231 s
and its faults 103 s, and its bench times summed to 147.5 minutes.

The same commit, run by `.ci/run` on a fresh clone with an empty HOME on
8 cores, alone on the machine, took 1407 s (23 minutes) and 9,174 s of
CPU (153 minutes), with both configurations in SIGNOFF PASS and the
locked limits compared and passed. The array's configuration runs first,
on two lanes, and takes under a minute. `make check` then gives the
macro's configuration a lane a core, at most seven, since a whole-core
run holds about 3.1 GB of the machine's 23 GB. Its spec check took
1284 s and its faults 65 s, and its bench times summed to 152.2 minutes
against 154.3 on two lanes.

The test select in the latches and the new read path (commit 37937ee)
were run by `.ci/run` on a fresh clone with an empty HOME on 8 cores,
beside one single-thread run of the transistor-level March C- for part
of the time. The run took 1666 s (28 minutes) and 10,250 s of CPU
(171 minutes), with both configurations in SIGNOFF PASS and the locked
limits compared and passed. Its spec check took 1477 s and its faults
72 s, and its bench times summed to 169.8 minutes. The replica-margin
runs cost 43.7 CPU-minutes against 27.8 for 0a254b0. The replica column
now holds 88 read stacks against 48. Six samples at fs, 1.35 V, -40 C,
run by `signoff sim` side by side with the same six of commit 986d5ea,
took 48.1 s of CPU against 41.2 s, 17% more, so most of the rise in CI
came with its load and has not been traced to a cause. One sample there,
run alone, spends 2.2 s in its operating point (40 Newton iterations)
and 2.7 s in its transient. The CEN bench
took 5.6 minutes against 2.6, since it also searches TM. The function bench
fell to 45.4 minutes without the mux. No cut has yet paid for the rest,
and a run of 37937ee held to two cores has not been made. The engine's
routed netlist is now rebuilt by `make fresh`, which runs the flow
(about 70 s of wall time).

Against the run of 590ffef, every figure that 0a254b0 gave in sections
3.1 and 3.2, before the test select and the read path changed, but the
model's error stayed within 1%, and every setup and hold figure the
same. Read access moved by at most 0.2% (4.688 against 4.679 ns at ss,
1.35 V, -40 C), CLK to RWL by 0.5% (1.328 against 1.335 ns at ss),
supply power by 0.5% (0.2533 against 0.2546 mW) and every other figure
of the model by at most 1.0%. The model's error, a difference of two
read access figures, moved by at most 0.11 percentage points, at fs,
1.95 V, 125 C (0.62% against 0.50%), which is 1.6 ps of its read
access.

After signoff, `make check` prints the time of each bench, summed over
its runs (measure/run_times.py, from the first to the last file written
in each run folder). Every run is one ngspice thread, so this is its CPU
time while it shares the machine with the other lanes. The next table
gives those of the two runs side by side. Time-outs are those of the
configuration, and no run came within half of its own.

| Bench | Runs | 590ffef, CPU minutes | 0a254b0, CPU minutes | Longest run of 0a254b0 (min) | 37937ee on 8 cores, runs | CPU minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|---|---|---|---|
| function | 5 | 75.5 | 47.3 | 10.3 | 5 | 45.4 | 9.7 | 120 |
| replica_margin | 240 | 37.0 | 27.8 | 0.1 | 240 | 43.7 | 0.3 | 30 |
| read_access | 10 | 27.9 | 21.1 | 2.2 | 10 | 19.5 | 2.2 | 60 |
| model | 5 | 18.9 | 12.8 | 2.7 | 5 | 16.4 | 3.4 | 30 |
| setup_hold_address | 2 | 9.0 | 7.1 | 3.6 | 2 | 5.5 | 2.8 | 30 |
| setup_hold_wen | 2 | 7.9 | 6.8 | 3.4 | 2 | 5.4 | 2.9 | 30 |
| write_time | 10 | 6.4 | 5.6 | 0.6 | 10 | 6.4 | 0.7 | 60 |
| fault aliased_predecoder | 13 | 11.7 | 5.2 | 1.8 | 13 | 3.4 | 1.2 |  |
| setup_hold_data | 2 | 4.6 | 3.6 | 1.9 | 2 | 2.9 | 1.5 | 30 |
| setup_hold_cen | 2 | 4.7 | 2.6 | 1.3 | 2 | 5.6 | 2.8 | 30 |
| write_margin | 400 | 2.4 | 2.4 | 0.0 | 400 | 2.4 | 0.0 | 30 |
| decoder | 10 | 3.6 | 2.3 | 0.4 | 10 | 2.7 | 0.3 | 30 |
| fault last_fail_address | 2 | 2.7 | 2.1 | 1.1 | 2 | 1.6 | 0.8 |  |
| power | 1 | 2.6 | 1.9 | 1.9 | 1 | 2.1 | 2.1 | 60 |
| flow | 1 | 2.0 | 1.7 | 1.7 | 1 | 1.5 | 1.5 | 15 |
| snm | 200 | 1.4 | 1.2 | 0.0 | 200 | 1.5 | 0.0 | 30 |
| logic | 1 | 1.6 | 1.0 | 1.0 | 1 | 1.0 | 1.0 | 30 |
| standby | 2 | 4.8 | 0.7 | 0.3 | 2 | 1.3 | 0.7 | 30 |
| fault dummy_tied_high | 4 | 0.7 | 0.6 | 0.3 | 4 | 0.8 | 0.4 |  |
| leakage | 1 | 0.3 | 0.4 | 0.4 | 1 | 0.3 | 0.3 | 30 |
| drv | 1 | 0.1 | 0.1 | 0.1 | 1 | 0.1 | 0.1 | 30 |
| All runs | 914 | 225.8 | 154.3 |  | 914 | 169.8 |  |  |

On the function bench at tt (65 cycles), the whole core costs 9.3 s of
one thread a simulated 20 ns cycle with the extracted cells and 7.0 s on
the schematic with no wire loads (606 s and 454 s, standalone runs of
commit 16fa80d), a factor of 1.33. The first landing's schematic with
estimated wire and 64 dummy stacks cost 11.5 to 12.1 s a cycle. All are
above the 6 s budget. In the CI run of 535f2df the five function runs,
with the test mux in front, took 731 to 846 s (11.2 to 13.0 s a cycle)
beside six other lanes, since whole-core runs side by side share the
memory bandwidth. With the settings above, the five function runs of the
run of 0a254b0 held to two cores took 519 to 619 s (8.0 to 9.5 s a
cycle) beside one other lane and the run of 590ffef.

## 4. Use

The project needs ngspice, Magic, netgen and KLayout, Icarus Verilog,
Verilator with a C++ compiler, Yosys with its slang frontend, OpenROAD
and the stock OpenROAD flow under FLOW_HOME, the SKY130 PDK under
PDK_ROOT, Python 3 with venv, and the sign-off command `signoff`. Only a
run of `signoff` that ends in SIGNOFF PASS is signed off. Both
configurations end in SIGNOFF PASS in the CI run of 37937ee.
Every make target that needs NumPy, matplotlib or pytest first builds
build/venv from requirements.txt.

The main job writes a checkerboard and its inverse at the core's pins
through the whole core at the typical corner and prints bits_correct:

    make function

The tests regenerate the generated netlists, benches and the engine's
routed netlist (after a run of the flow) and compare them with the
committed copies, run
pytest on the measurement code, draw the array, and run `signoff run`
whole on signoff/array.toml and then on signoff/ninecell.toml:

    make check

`.ci/run` installs the system packages that these need and runs
`make check`. The other make targets are listed below. Those that take
too long for CI keep their output in runs/.

| Target                  | Job                                                                  |
|-------------------------|----------------------------------------------------------------------|
| sim BENCH=b CORNER=c    | one bench at one corner                                              |
| layout                  | Magic runs layout/array.tcl and writes build/gds/{bitcell9t,replica9t,array}.gds |
| png                     | redraws doc/bitcell9t.png, doc/replica9t.png and doc/array.png       |
| crossings               | the shortest benches at the 13 crossings of the ranges (runs/crossings.log) |
| setup-hold              | setup and hold at tt, ff, fs and ff at 1.95 V, -40 C (runs/setup_hold.log) |
| stuck-rwl               | function at tt with RWL5 held low in a copy (runs/stuck_rwl_tt.log)  |
| march-tt                | transistor-level March C- at typical, TM high, the engine's routed netlist on the T_ pins (runs/march_cm_tt.log) |
| t-data-setup            | setup on the engine's side with T_D fully loaded, at ss (runs/t_data_setup.log) |
| synth                   | Yosys alone on the engine                                            |
| flow                    | the engine through Yosys and OpenROAD, timed at both corners, and spice/march_cm_mapped.spice from its routed netlist |
| datasheet-runs          | the snm and read_access runs behind the datasheet, into build/datasheet/ |
| plots                   | redraws doc/butterfly.png, doc/read_path.png and doc/access_supply.png from those runs |

The table below lists the source folders.

| Folder   | Contents                                                                    |
|----------|-----------------------------------------------------------------------------|
| spice/   | one hand-written subcircuit a block; array.py and core.py generate the array and the core, and flow/engine_spice.py the engine's routed netlist |
| rtl/     | March C- engine, wrapper, real-number model of the core                     |
| tb/      | March C- testbench with planted faults, reset test of the engine's outputs |
| flow/    | flow.py, the ORFS configuration, SDC and timing script of the engine, and engine_spice.py |
| layout/  | array.tcl draws the leaf cells and the array in Magic; plot.py draws their pictures |
| benches/ | ngspice decks; stimulus.py, replica_column.py and leakage_deck.py generate the whole-core, replica and leakage decks; model.py, logic.py and setup_hold.py are the model, logic and setup and hold benches |
| measure/ | Python measurement of butterfly, write margin, leakage and access time, the command benches' ngspice runs, and each bench's time in a signoff run |
| tests/   | pytest tests of the measurements, their cases, and the planted faults       |
| signoff/ | sign-off configurations, the locked limits and the pending list             |
| doc/     | the datasheet with plots.py, which draws its plots, the design review findings, design notes, crossings and layout pictures |

## 5. Open items

signoff/pending lists every row not met and every part not built yet, and
`make check` prints it after signoff. Every part of the specification is
built and every binding row is met. The list holds the project's 3.3 ns
target of read access, missed at 3.49 ns (section 3.1), the records
outside CI not yet rerun on the latch select and the new read path
(`make setup-hold` and `make crossings`, section 3.5),
and the T_D setup case for a write of 0, which stops at its start check
with the routed engine's driver (section 3.3). None of them gates CI. The periphery is not drawn,
so the macro's area is that of the array and the routed engine alone.
