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
            +---------------------------- ninecell_core ----------------------------+
  CLK ----->| control: CK, LEN, PCH_B, RE, WE, WDE, SAE <-------------- DONE ---+   |
  CEN, WEN->| input_latch x22 -> AL[3:0], DL[15:0]                             |   |
  A[3:0] -->| row_decoder: predecode, WL and RWL drivers                       |   |
  D[15:0] ->|   |                                                               |   |
            |   v                                                               |   |
            | array 16 x 16 bitcell9t + replica9t column ---- RRBL -> read_sense +   |
            |   | BL, BLB              | RBL                                        |
            | write_driver x16      read_sense x16 -> SO -> output_stage x16 ------>|--> Q[15:0]
            +-----------------------------------------------------------------------+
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

@@RESULTS@@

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

`.ci/run` installs what these need and runs `make check`. Other make
targets are `make sim BENCH=name CORNER=corner` for one bench at one
corner, and `make march-tt`, the transistor-level March C- at typical,
which is too long for CI and records its result in runs/march_cm_tt.log.

The table below lists the source folders.

| Folder   | Contents                                                                    |
|----------|-----------------------------------------------------------------------------|
| spice/   | one hand-written subcircuit a block; array.py and core.py generate the array and the core |
| benches/ | ngspice decks; stimulus.py and replica_column.py generate the whole-core and replica decks |
| measure/ | Python measurement of butterfly, write margin, leakage and access time       |
| tests/   | pytest tests of the measurements, their cases, and the planted faults       |
| signoff/ | sign-off configuration, the locked limits and the pending list              |
| doc/     | design review findings and design notes                                     |

## 5. Open items

signoff/pending lists every row not met and every part not built yet, and
CI prints it. In short, the real-number model, the March C- engine with
its flow, the test mux, the drawn and extracted array with its layout
fault, the logic fault and the datasheet are not built. Each block's
shortest bench has been run at the crossings of the supply, temperature
and process ranges only for the write margin and the replica margin.
