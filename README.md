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
shown below. The test wrapper (test mux and March C- engine) and the
real-number model are not built yet.

```
            +--------------------------- ninecell_core ----------------------------+
CLK ------> | control: CK, LEN, PCH_B, RE, WE, WDE, SAE <------------ DONE -----+  |
CEN, WEN -> | input_latch x22 -> AL[3:0], DL[15:0]                              |  |
A[3:0] ---> | row_decoder: predecode, WL and RWL drivers                        |  |
D[15:0] --> |   |                                                               |  |
            |   v                                                               |  |
            | array 16 x 16 bitcell9t + replica9t column --- RRBL -> read_sense +  |
            |   | BL, BLB              | RBL                                       |
            | write_driver x16      read_sense x16 -> SO -> output_stage x16 ----->|--> Q[15:0]
            +----------------------------------------------------------------------+
```

A stored 1 keeps the read stack off, so RBL stays high and the sense
output SO stays low. The output stage drives Q to the complement of SO.

## 2. Pins

The core's pins are listed in the table below.

| Pin     | Direction | Function                                                        |
|---------|-----------|-----------------------------------------------------------------|
| CLK     | input     | clock, rising edge, 50 MHz nominal                              |
| CEN     | input     | chip enable, active low, captured at CLK rise                   |
| WEN     | input     | write enable, active low, captured at CLK rise                  |
| A[3:0]  | input     | word address, captured at CLK rise                              |
| D[15:0] | input     | write data, captured at CLK rise                                |
| Q[15:0] | output    | read data, held until the next read, undefined before the first |
| VDD     | supply    | periphery, 1.35 V to 1.95 V                                     |
| VDDA    | supply    | array cells and n-wells, tied to VDD in normal use              |
| VSS     | ground    | array and periphery                                             |

## 3. Results

The figures below come from the CI run of commit 80c6717 on 2026-12-25
(`.ci/run` on a fresh clone, which runs `signoff run signoff/ninecell.toml`).
Every figure is simulated on the schematic with estimated wire loads, since
no layout is drawn or extracted yet. The run ended in SIGNOFF OPEN, with
every built row met and the parts of section 5 pending.

The specification's rows gave the figures in the next table. Corners are
tt (1.8 V, 27 C), ss (1.35 V, -40 C), ff (1.95 V, 125 C), sf (1.35 V,
-40 C) and fs (1.95 V, 125 C), and the read and write rows run each corner
at 1.35 V, -40 C and 125 C.

| Figure                                                 | Limit          | Worst     | Where                 |
|--------------------------------------------------------|----------------|-----------|-----------------------|
| Checkerboard and inverse, bits correct, typical        | 512 of 512     | 512       | tt                    |
| Checkerboard and inverse, bits correct, every corner   | 512 of 512     | 512       | all five corners      |
| Read access, CLK to the last Q within 10% of its rail  | 6 ns (4 ns stretch) | 3.54 ns | ss, 1.35 V, -40 C   |
| Write, WL rise to storage-node flip                    | 3 ns           | 0.26 ns   | ss, 1.35 V, -40 C     |
| Read SNM, RWL high, mean minus 3 sigma of 40 samples   | 200 mV min     | 395.6 mV  | sf, 1.35 V            |
| Write margin, mean minus 3 sigma of 40 samples         | 150 mV min     | 307.4 mV  | fs, 1.35 V            |
| Standby leakage per bit                                | 50 nA          | 0.447 nA  | ff, 1.95 V, 125 C     |
| Supply power, reads and writes alternating, 50 MHz     | 1 mW           | 0.180 mW  | tt                    |
| Data retention voltage (stretch)                       | 0.8 V          | 0.175 V   | tt                    |

The project's own rows gave the figures in the next table. The replica
margin is the time from the last data sense trip to SAE, over 40 mismatch
samples at ss, sf and fs, 1.35 V, -40 C and 125 C. A sigma at most 0.2222
of a positive mean puts the mean minus 4.5 sigma at or above zero, which
covers a 4-sigma-slow cell against a 2-sigma-fast replica.

| Figure                                                 | Limit      | Worst      | Where                 |
|--------------------------------------------------------|------------|------------|-----------------------|
| Written cell holds its state 2 ns after WL falls       | pass       | pass       | every corner, 1.35 V  |
| CLK to the selected RWL at the replica column          | 1.4 ns     | 1.118 ns   | ss, 1.35 V, -40 C     |
| Only the addressed WL and RWL rise                     | pass       | pass       | every corner, 1.35 V  |
| Replica margin, mean                                   | 0 ps min   | 605 ps     | sf, 1.35 V, 125 C     |
| Replica margin, sigma over mean                        | 0.2222     | 0.067      | fs, 1.35 V, -40 C     |
| Output stage holds the value read, every sample        | pass       | pass       | 240 samples           |

Setup and hold are given in the next table, at each corner's own supply
and temperature. A pin is judged on a write and a read of word 10 next to
word 5, with every address pin moving. The operation is correct when the
cells take the right value, no other WL or RWL rises above 10% of VDD, and
the selected line reaches 50% at most 50 ps later than with the pin in
good time. The search steps are 16 ps, and a negative setup means the
input may arrive after the edge. CEN is judged on a write, WEN on both.

| Figure (ns, at most 0.5) | tt     | ss    | ff     | sf    | fs     |
|--------------------------|--------|-------|--------|-------|--------|
| Address setup            | -0.02  | 0.13  | -0.03  | 0.16  | 0.03   |
| Address hold             | 0.13   | 0.34  | 0.11   | 0.33  | 0.11   |
| Data setup               | -0.03  | -0.05 | -0.05  | 0.00  | -0.06  |
| Data hold                | 0.14   | 0.34  | 0.11   | 0.33  | 0.13   |
| CEN and WEN setup        | 0.06   | 0.41  | 0.03   | 0.45  | 0.06   |
| CEN and WEN hold         | 0.14   | 0.34  | 0.11   | 0.33  | 0.13   |

The transistor-level March C- at typical (`make march-tt`, outside CI)
read 1280 bits with no failure on the schematic of commit 80c6717. Its output
is kept in runs/march_cm_tt.log.

Both planted faults were caught in the same CI run. An upper predecoder
that takes AL2 on both inputs in place of AL2 and AL3 read 384 of 512
bits correctly at typical, and dummy read stacks on the replica bitline
with their RWL tied to VDDA in place of VSS gave 68,378 nA a bit of
standby leakage at ff.

The CI run took 59 minutes on 8 cores (3532 s for `make check`), against
the 30 minutes that CI aims at. The whole core costs 12.1 s of one thread
a simulated 20 ns cycle, which is 2.0 times the 6 s budget. This was
measured on the function bench at tt, 65 cycles in 788 s, in the planted
fault's run of the same CI, which ran nearly alone on the machine. The
core holds 3,682 of the kit's BSIM4 devices, 2,544 of them in the array
with its replica column, and the 22 inputs with 100 ps edges and the
self-timed pulses hold the time step short. The five function runs and the
setup and hold searches (120 transients a corner) set the CI time.

## 4. Use

The project needs ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with
NumPy and pytest, and the sign-off command `signoff`. Only a run of
`signoff` that ends in SIGNOFF PASS is signed off. The current run ends in
SIGNOFF OPEN, since the items of section 5 are still pending.

The main job writes a checkerboard and its inverse through the whole core
at the typical corner and prints bits_correct:

    make function

The tests regenerate the generated netlists and benches and compare them
with the committed copies, run pytest on the measurement code, and run
`signoff run signoff/ninecell.toml` whole:

    make check

`make check` first draws the array (`make layout`: Magic runs
layout/array.tcl and writes build/gds/bitcell9t.gds, replica9t.gds and
array.gds), and signs off the drawn array alone with
`signoff run signoff/array.toml` (DRC in both decks, LVS, extraction, the
standby leakage row and the planted layout fault). `make png` redraws the
pictures doc/bitcell9t.png, doc/replica9t.png and doc/array.png.

`.ci/run` installs what these need and runs `make check`. Other make
targets are `make sim BENCH=name CORNER=corner` for one bench at one
corner, and `make march-tt`, the transistor-level March C- at typical,
which is too long for CI and records its result in runs/march_cm_tt.log.

The table below lists the source folders.

| Folder   | Contents                                                                    |
|----------|-----------------------------------------------------------------------------|
| spice/   | one hand-written subcircuit a block; array.py and core.py generate the array and the core |
| layout/  | array.tcl draws the leaf cells and the array in Magic; plot.py draws their pictures |
| benches/ | ngspice decks; stimulus.py and replica_column.py generate the whole-core and replica decks |
| measure/ | Python measurement of butterfly, write margin, leakage and access time       |
| tests/   | pytest tests of the measurements, their cases, and the planted faults       |
| signoff/ | sign-off configuration, the locked limits and the pending list              |
| doc/     | design review findings and design notes                                     |

## 5. Open items

signoff/pending lists every row not met and every part not built yet, and
CI prints it. In short, the real-number model, the March C- engine with
its flow, the test mux, the reruns of the core benches on the extracted
cells, the logic fault and the datasheet are not built. Each block's
shortest bench has been run at the crossings of the supply, temperature
and process ranges only for the write margin and the replica margin.
