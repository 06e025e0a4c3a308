..
   ---------------------------------------------------------------
   design_review.rst: review findings on the macro's architecture
   ---------------------------------------------------------------

=====================================
ikat-ninecell design review findings
=====================================

1. Findings
===========

The architecture was reviewed before circuit design, by reading and
calculation only, against the specification. Each finding below was worked
as a concrete failing case. The estimates in the cases come from the kit's
Liberty, irsim and model files, not from simulation, and the fix column
says where the design now answers them.

The first review gave the findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A stored 1 keeps the read pull-down off, so RBL stays high and SO
       stays low. An output latch that stores SO returns every bit inverted,
       while a model written to the pins still passes.
     - critical
     - The output stage drives Q to the complement of SO.
     - function rows, and read_access in both directions
   * - R2
     - With the same sense on RRBL, the replica leads a data column only by
       the RWL wire delay. A 4-sigma-slow data cell (read current at 0.72
       of nominal, from about 55 mV of threshold sigma on a minimum read
       stack) trips after the fastest replica, and the wrong bit is
       captured. No whole-core run has mismatch on the read path.
     - critical
     - The replica column uses the data sense unchanged and is slowed by
       load: dummy read stacks with RWL low, and a wider active stack.
       Margin rule: DONE after a 4-sigma-slow data cell with the replica
       2 sigma fast.
     - replica_margin rows, 40 mismatch samples at ss, sf and fs, 1.35 V,
       -40 C and 125 C
   * - R3
     - At ss, 1.35 V, -40 C a kit flip-flop takes 1.1 to 1.6 ns from clock
       to output, and decode settling and the precharge release were in
       series with the read. Rebuilt stage by stage, the read came to 4.9
       to 6.5 ns against 6 ns.
     - major
     - Input latches are transparent while CLK is low, so the address is
       predecoded before the edge. PCH_B rises straight from the buffered
       clock with the keepers holding RBL, RE follows one gate later, and
       SAE drives the output stage. Budget target 4.5 ns at ss and sf.
     - read_access at every corner and both temperatures, decoder rows
   * - R4
     - A keeper taking 20% of the read current at ss takes about 44% at
       sf, -40 C and 63% at sf, 125 C, where the pfet is strong and the
       nfet weak, and slows a weak cell's discharge by 1.5 times.
     - major
     - The keeper is sized at sf, 1.35 V, both temperatures, against a
       4-sigma-slow cell, and for hold at fs and ff, 1.95 V, 125 C.
     - read_access at sf, replica_margin at sf
   * - R5
     - A read measured right after power-up depends on the output latch's
       start state. A leakage operating point from a symmetric start puts
       Q and QB both near 0.98 V at ff and draws microamperes a cell.
     - major
     - Every bench starts from a VDD ramp or from explicit initial states
       that it checks (each storage pair apart by 80% of VDD).
       read_access measures reads 3 and 5 of five operations. Leakage
       stores all 0 and all 1 and is taken from a transient.
     - read_access, write_time and leakage benches
   * - R6
     - One enable for wordlines and write drivers released the 0 bitline
       about 0.15 ns before WL fell at ss, -40 C, 1.35 V, so the written
       cell saw a read against a stiff bitline.
     - minor
     - The write drivers have their own enable WDE, which falls only after
       every WL is low.
     - write_time.state_held, 2 ns after WL falls
   * - R7
     - Every March C- run was against a fault-free model, so an engine
       that keeps the last failing address, or a comparator tied to pass,
       gives zero failures.
     - major
     - The March C- bench plants faults in the model from the bench side
       and checks the verdict and the first failing address against its
       own reference.
     - logic and model rows (not built yet)
   * - R8
     - The test mux acts in every normal cycle but was in no transistor
       bench, adding 0.3 to 0.6 ns at ss, 1.35 V.
     - major
     - CLK and Q bypass the mux. Once the wrapper exists, its mapped
       netlist stands in front of the core in the function and power
       benches.
     - function and power rows (test mux not built yet)
   * - R9
     - The CI budget counted 5 of about 46 whole-core runs.
     - major
     - Every run is budgeted, read and write benches start from explicit
       states with at most 6 cycles, and the cost per cycle and the CI
       wall time are measured and recorded.
     - the cost figures in the README
   * - R10
     - With a minimum access device and equal widths, write margin at
       mean minus 3 sigma is about -10 mV at sf, -40 C. An access device
       twice the pull-up gives about 225 mV there but about 145 mV at sf,
       125 C.
     - minor
     - The write margin is designed at sf, 1.35 V, at both temperatures.
       The pull-up is a long-channel device, which also holds its leakage
       at 125 C.
     - write_margin rows and the crossing runs
   * - R11
     - RST_N reaches only the engine and Q is unknown until the first
       read, so a reset test over the wrapper's outputs counts 16 unknown
       outputs.
     - minor
     - The reset test covers the engine and mux outputs. Q is documented
       as undefined until the first read, and the model is not zeroed.
     - logic reset row (not built yet)

A second review added the cases in the next table. They too were found
by reading. The figures given for S3 come from `signoff sim` runs of the
setup_hold bench at ss on the schematic, made while the fix was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A row decoder that decodes AL2 twice instead of AL3 and AL2 maps
       words 0 to 3 onto words 8 to 11. A checkerboard word depends only on
       A0, so aliased words hold equal data and a write-all, read-all
       function bench returns 512 of 512.
     - major
     - The function bench writes the checkerboard everywhere, then reads
       each word and writes its inverse before moving on, then reads every
       word. A transistor-level March C- at typical is a make target.
     - function rows, make march-tt
   * - S2
     - A registered test mux would move every normal access one clock
       cycle later than the core's, against the pin timing.
     - major
     - The path from the pins through the mux is combinational. Only the
       engine's own outputs are registered.
     - test mux (not built yet)
   * - S3
     - An address that changes at the CLK edge is latched correctly but
       reaches the row gates after WE, so the previous row can be written.
       No setup or hold figure is defined for users.
     - major
     - The case held. At ss, 1.35 V, -40 C the latches closed 0.65 ns
       after CLK, later than WE, and an address moving inside that time
       wrote a third row. The address setup through latch and predecoder
       was 0.69 ns. LEN is now driven harder, RE and WE wait for it, and
       the latch, predecoder and enable gates are faster. Setup and hold
       of the address (read and write), data, WEN (read and write) and
       CEN (write) are each at most 0.5 ns. CI runs the searches at ss
       and sf, where every figure is worst, and make setup-hold records
       tt, ff, fs and ff at 1.95 V, -40 C. The datasheet, the model and
       the flow's constraints on the mux outputs are to carry them (listed
       with those parts).
     - setup_address, hold_address, setup_data, hold_data, setup_wen,
       hold_wen, setup_cen and hold_cen rows
   * - S4
     - A replica margin accepted at mean minus 3 sigma lets roughly one
       macro in four return a wrong bit, because the margin rule needs
       about 4.5 sigma (a 4-sigma cell against a 2-sigma replica).
     - major
     - The replica margin rows hold the mean at least 0 and sigma over
       mean at most 0.2222, which is the mean minus 4.5 sigma at least 0.
     - replica_margin rows

A review of the first landing and of the revised plan added the cases in
the next table. The first was found by two operating points simulated at
ff, 1.95 V, 125 C, the others by reading. The last column names the row
or recorded run that now covers each. Its figures come from the CI run of
commit a624cae, with bitcell9t and replica9t extracted, unless a recorded
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - With CEN high and CLK stopped, every off pfet of L = 0.15 across
       VDD leaks 140 to 257 nA per um at ff, 1.95 V, 125 C. The macro
       drew 45 uA (the row decoder 19 uA) against 0.07 uA for the array,
       while the array's own leakage row passed.
     - major
     - A macro standby row holds the current from VDD and VDDA, CLK
       stopped low, at ff to 50 nA a bit (12.8 uA), with the CLK-high
       figure and both tt figures printed beside it. The budget was spent
       block by block (design notes 1.18 to 1.21 and 1.23).
     - macro_standby row: 2.78 uA with CLK low and 2.06 uA with CLK high
       at ff, 0.41 and 0.27 uA at tt
   * - R13
     - The output stage holds Q when SAE never fires, so a read that does
       not happen returns the previous word and can still count as
       correct.
     - major
     - A read's bits count only in a cycle in which SAE rose above 90% of
       VDD, in the function, March C- and power decks.
     - make stuck-rwl: with RWL5 held low in a copy, function at tt read
       480 of 512 bits, SAE seen in 30 of 32 reads (runs/stuck_rwl_tt.log)
   * - R14
     - The replica-margin, decoder and setup benches built their own rows
       and columns with estimated wire, so a drawn array would never
       reach the rows that they measure.
     - major
     - Every measured row and column is built from bitcell9t and
       replica9t instances, which carry their own extracted wire. Lumped
       loads stand only on rows that nothing measures.
     - replica_margin, decoder and setup and hold rows on extracted cells
   * - R15
     - Start checks that multiply in each cell's check, or that print a
       failed check and go on, pass when a probed node is missing.
     - minor
     - Each check clears its figure first, counts the storage pairs found
       apart and quits with an error unless the count is complete.
     - every core bench, with complete counts in the CI run; a leakage
       deck with one storage node misnamed, run once outside CI, found 255
       of 256 pairs and was voided
   * - R16
     - A drawn column inside the array inside the core cannot be probed
       by the benches once extracted, so every start check would void.
     - major
     - The drawn leaf cells are bitcell9t and replica9t, whose Q and QB
       are ports. The array stays a schematic level that names each
       storage net after its cell.
     - read_access, write_time and function rows on extracted cells
   * - R17
     - A long channel on every pfet that is off in standby adds gate load
       to every read stage and loses the stretch row.
     - major
     - Groups that switch in every access sit behind shared headers (the
       control's drivers behind a CENL-gated rail, the RWL drivers behind
       a rail that RE turns on, each sense pfet behind one that PCH_B
       turns on). Long or 0.18 um channels stand only off the read path
       or where the width was raised to keep the drive.
     - read_access at every corner: 4.25 ns at ss, 1.35 V, -40 C on
       extracted cells, so the 4 ns stretch row is missed there
   * - R18
     - Setup and hold at the macro's pins include the test mux, and the
       flow's fast corner has no measured core figure.
     - minor
     - The setup and hold benches run at ff, 1.95 V, -40 C with make
       setup-hold. The mux stands ahead of the latches in those benches,
       and the flow constrains the mux outputs with the rows' 0.5 ns.
     - make setup-hold at tt, ff, fs and ff at 1.95 V, -40 C
       (runs/setup_hold.log)
   * - R19
     - With extraction and every row, CI would take 55 minutes or more on
       7 lanes, and a fault that reran the function bench would pass the
       120-minute limit.
     - major
     - The predecoder fault is aimed at decoder_rows. The setup and hold
       searches run in CI at ss and sf only. The array's configuration
       takes under a minute and runs ahead of the macro's, which keeps
       seven lanes, since a whole-core run holds about 2.9 GB.
     - the CI wall time recorded in the README


A review of the complete macro and of the plan beyond the specification
added the cases in the next table. They were found by hand estimates and
short runs of single devices, cells and leaf blocks. The cases taken up
so far are listed, and the others (R27 to R31, on the retention mode)
come with the parts that they concern.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - At ss, 1.35 V, -40 C a data leg of the wrapper's test mux slowed by
       about 33 ps a fF on its rising edge and the matched clock leg by
       about 10. With the same wire on every leg, the address setup
       (0.17 ns) would reach the 0.5 ns row at about 14 fF and the CEN
       and WEN setup (0.33 ns) at about 7 fF, 50 to 100 um of route for
       a separately placed wrapper.
     - major
     - The test select moved into the core's input latches, each with a
       gated input stage for its pin and one for the engine, so no
       standard cell stands between a pin and a latch.
     - Setup and hold rows at ss and sf on the new latches: at ss and sf in the CI run of 37937ee, address setup 0.250 ns, CEN 0.375 ns and WEN 0.344 ns at worst, with no wire taken from a wrapper (README, section 3.3)
   * - R21
     - The clock leg added 0.31 ns from CLK to the core and 0.45 ns to
       LEN at ss, 1.35 V, -40 C, outside the read budget, and the
       decoder bench measured from the core's CLK rather than the pin.
     - minor
     - The clock leg went with the mux. CLK reaches the control's clock
       buffer straight from the pin.
     - decoder_rwl and read_access, measured from CLK at the pin, which
       is now the core's: 1.228 ns at ss, 1.35 V, -40 C, and read access 3.49 ns there (CI run of 37937ee)
   * - R22
     - The engine's 224 kit cells leak about 1.3 uA at ff, 1.95 V,
       100 C by the kit's Liberty, 47% on top of the 2.78 uA printed
       for the core.
     - minor
     - The engine's mapped netlist, extracted from the kit's layouts,
       stands beside the core in the standby bench on the same VDD.
     - macro_standby with the engine: 3.59 uA at ff, 1.95 V, 125 C with the engine's 0.53 uA, against 12.8 uA (CI run of 37937ee)
   * - R23
     - DONE runs about 75 um across 16 column stacks. Extracted leaf by
       leaf without a DONE port, the net would lose about 24 fF, hiding
       0.23 ns of DONE to SAE at ss, 1.35 V, -40 C.
     - critical
     - Every line that crosses a leaf is a port of that leaf in its
       schematic and layout, an undrawn line keeps its estimated wire,
       and read access is measured on the extracted core once every
       block is drawn.
     - Open until the periphery is drawn, by the leaves' ports and read
       access on the extracted core.
   * - R24
     - The replica lag's spread (7% of the data stack's 1.25 ns and 5%
       of the replica's own fall) floors the lag near 0.4 ns under the
       4.5-sigma rule, and replica area, clock path and output stage
       together reached about 3.66 ns with the clock leg.
     - major
     - The clock leg went (R21). Each replica9t holds four stacks of the data cell's own devices, which track the data stack across the corners where one wide stack did not, with six dummy cells set by the margin rule. The output stage captures a 1 through one pull-up gated by NAND(SAE, SO), and RE and SAE have wider drivers. The data stack is not widened (design notes 4.2 and 4.3).
     - read_access at every corner and the replica-margin rows: 3.49 ns at ss, 1.35 V, -40 C, the 4 ns stretch row met at every corner, and the replica margin's spread at most 0.202 (CI run of 37937ee). The project's 3.3 ns target stays open after three recorded attempts, the fastest of which (3.29 ns) broke the WEN and TM setup rows
   * - R25
     - The last clean-clone CI run took 46 minutes, and two on another
       8-core machine took 89 and 82 minutes and failed, because both
       setup and hold searches passed their time-out. Each of their 120
       transients solved its own operating point. The drawn periphery,
       its leaf rows, the retention benches and the extracted core would
       add about 135 to 180 CPU-minutes on at most seven whole-core
       lanes.
     - critical
     - The setup and hold searches are four benches by pin group, each
       of which solves one operating point and starts every trial from
       it (design notes 3.1). signoff gets a lane a core, at most seven.
       Benches take steps of up to 50 ps where they took 20 or 25 ps
       between edges (3.3). make check prints each bench's time and
       .ci/run the CPU time of the whole check, and every new bench
       states its CPU time and runs where its figure is worst.
     - CI runs on a fresh clone: 535f2df in 1807 s on 8 cores and 192
       CPU-minutes, and in 5017 s held to 2 cores and 165 CPU-minutes;
       ac1abbd in 1869 s on 8 cores and 200 CPU-minutes; 0a254b0 in
       1407 s on 8 cores and 153 CPU-minutes, and in 4592 s held to 2
       cores and 151 CPU-minutes, beside 590ffef held to two other cores
       in 6672 s and 218 CPU-minutes; 6da3a70 (0a254b0 with documents)
       in 4380 s held to 2 cores alone on the machine and 144
       CPU-minutes; 37937ee (latch select and new read path) in 1666 s
       on 8 cores and 171 CPU-minutes. No run came within half its
       time-out (README, section 3.7)
   * - R26
     - The model gave 4.238 ns and the full path 4.237 ns at ss, both
       built from the same leaf netlists, so wire that no leaf carries
       moves both alike.
     - minor
     - The model is compared with read access on the extracted core as
       a whole once the core is drawn.
     - Open until the core is drawn.
   * - R32
     - With the latches on a switched rail in retention, TM's complement
       falls to 0 and both pfets of a transmission-gate select turn on,
       joining every pin to its T_ net and the D pins to each other
       through T_D (74 uA for one pair of D pins at tt).
     - critical
     - Each latch has two gated input stages, so pins and T_ nets reach
       gates only.
     - The input latch's schematic (no pin or T_ net reaches a source or
       drain); the retention current row with the pins at mixed levels
       comes with the retention mode.
   * - R33
     - A latch-sized transmission gate adds 127 ps to a rising input at
       ss, 1.35 V, -40 C, taking the WEN setup to 0.47 ns, and an off
       gate whose pin and T_ net differ leaks about 0.29 uA at ff,
       125 C.
     - major
     - The gate-only select of R32, and TM timed to CLK like CEN.
     - Setup and hold rows of TM at ss and sf, and macro_standby with
       the pins opposite to the engine's outputs: TM setup 0.406 and 0.453 ns and hold -0.031 and -0.078 ns at ss and sf, and macro_standby 3.59 uA with the pins opposite to the engine's parked outputs (CI run of 37937ee)
   * - R34
     - Every transistor bench tied TM low, so the engine-side stages,
       TM's distribution and T_D's fan-out to 16 latches were never
       simulated.
     - major
     - The transistor March C- at typical runs with TM high and the
       engine's mapped netlist on the T_ pins, one setup case runs on
       the T_ path at ss with T_D fully loaded, the flow gets T_D's load
       and the reset test covers the engine's outputs.
     - make march-tt with TM high and the T_ path setup case: at commit 675c04e, 80 reads sensed, 1280 bits and no failure, with BIST_DONE and BIST_PASS high (README, section 3.5); the T_D setup case for a write of 0 is in the pending list
   * - R35
     - The CI of 590ffef, green on 8 cores, took 121 minutes held to 2
       cores on another machine of the workplace, past its limit of 120,
       and each later step adds whole-core runs at about 12.5 s of one
       thread a simulated cycle.
     - critical
     - Each run is made cheaper with every figure within its resolution
       or 1%: device bypass and steps of up to 2 ns on the whole-core
       decks (design notes 3.6), saved vectors on the standby bench
       (3.7), starting guesses for the replica margin's operating point
       (3.8), a cheaper decoder and model decode run (3.9, 3.11),
       setup and hold trials started from each search's own preset
       (3.10), inputs moving on the corners of CLK's falling edge (3.13,
       3.14), and a truncation-error tolerance of 10 on the function
       bench, which reads logic levels alone (3.14). Settings that moved
       a figure are listed there and were dropped.
     - The two-core runs side by side: 0a254b0 took 0.69 of the CPU
       time of 590ffef, and every figure of the README stayed within 1%
       but the model's error, which moved by at most 0.11 percentage
       points, 1.6 ps of the read access it compares (README, section
       3.7). Held to two cores alone on the machine, a fresh clone of
       6da3a70 (0a254b0 with documents) ran `.ci/run` in 4380 s
       (73 minutes) and 144 CPU-minutes, both configurations in SIGNOFF
       PASS.
