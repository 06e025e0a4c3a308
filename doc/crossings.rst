..
   ---------------------------------------------------------------
   crossings.rst: shortest benches at the crossings of the ranges
   ---------------------------------------------------------------

=====================================
ikat-ninecell at the range crossings
=====================================

1. Runs
=======

The five sign-off corners pair each process with one supply and one
temperature. `make crossings` runs each block's shortest bench once more
at the crossings that the ranges allow, and keeps its output in
runs/crossings.log. The figures below come from that run at commit
bfd05c5, with bitcell9t and replica9t
extracted from the drawn layout and the periphery on its schematic.

The snm, write_margin, drv and replica_margin benches ran 3 fixed-seed
mismatch samples at each point, with the row's statistic taken over
them. The leakage, decoder, read_access and write_time benches ran once,
without mismatch. Every one of the 169 rows at the 13 points was met.

2. Figures
==========

The next table gives the worst figure of each bench at each crossing.
Read SNM and write margin are the mean minus 3 sigma of the 3 samples,
and the replica margin is their mean with sigma over mean beside it.
Leakage is per bit, at the crossing's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - Read SNM (mV)
     - Write margin (mV)
     - DRV (V)
     - Leakage (nA)
     - CLK to RWL (ns)
     - Replica margin (ps)
     - Read access (ns)
     - Write (ns)
   * - ss, 1.35 V, 125 C
     - 510
     - 326
     - 0.125
     - 0.100
     - 1.001
     - 1001, 0.068
     - 3.60
     - 0.473
   * - ff, 1.35 V, -40 C
     - 453
     - 375
     - 0.375
     - 0.008
     - 0.824
     - 718, 0.053
     - 2.59
     - 0.492
   * - ff, 1.35 V, 125 C
     - 488
     - 393
     - 0.100
     - 0.340
     - 0.717
     - 669, 0.054
     - 2.33
     - 0.289
   * - sf, 1.35 V, -40 C
     - 395
     - 423
     - 0.500
     - 0.008
     - 1.234
     - 971, 0.034
     - 3.57
     - 0.603
   * - sf, 1.35 V, 125 C
     - 437
     - 451
     - 0.175
     - 0.292
     - 0.860
     - 799, 0.045
     - 2.73
     - 0.309
   * - sf, 1.95 V, -40 C
     - 603
     - 847
     - 0.500
     - 0.017
     - 0.429
     - 331, 0.028
     - 1.25
     - 0.091
   * - sf, 1.95 V, 125 C
     - 582
     - 858
     - 0.200
     - 0.408
     - 0.458
     - 360, 0.033
     - 1.44
     - 0.119
   * - fs, 1.35 V, -40 C
     - 544
     - 239
     - 0.350
     - 0.008
     - 0.968
     - 847, 0.106
     - 3.36
     - 0.618
   * - fs, 1.35 V, 125 C
     - 531
     - 265
     - 0.225
     - 0.260
     - 0.853
     - 827, 0.083
     - 3.10
     - 0.416
   * - fs, 1.95 V, -40 C
     - 736
     - 658
     - 0.350
     - 0.017
     - 0.408
     - 324, 0.045
     - 1.32
     - 0.139
   * - fs, 1.95 V, 125 C
     - 682
     - 667
     - 0.225
     - 0.320
     - 0.458
     - 367, 0.047
     - 1.48
     - 0.159
   * - tt, 1.35 V, 27 C
     - 485
     - 347
     - 0.175
     - 0.009
     - 0.931
     - 861, 0.062
     - 3.28
     - 0.448
   * - tt, 1.95 V, 27 C
     - 659
     - 757
     - 0.175
     - 0.018
     - 0.434
     - 344, 0.038
     - 1.32
     - 0.136

3. Cases mended
===============

The first run of the crossings gave a retention voltage of 0.900 V at ff,
1.35 V, -40 C and 0.825 V at fs, 1.95 V, -40 C. At a single supply step
(0.875 V at ff) the butterfly measurement closed one lobe, while the
steps on either side held lobes of 0.32 V. The two sweeps of that step
end 1.5 uV apart after interpolation, and the lobe finder took curves as
meeting only within 1 uV, so the lobe ran open at its end. Curves within
0.1 mV now meet, and that step's data files are a test case of the
butterfly measurement. The run above is the one after the fix.

The setup and hold search at ff, 1.95 V, -40 C, the flow's fast corner,
needed true gmin stepping for every one of its 120 operating points there,
about 1.3 minutes each, and was stopped after 26 transients. The search
now solves one operating point a bench and starts every trial from it
(design notes 3.1), and `make setup-hold` ran it to its end at commit
ad92239 with every setup and hold at most 0.094 ns on extracted cells
(runs/setup_hold.log).
