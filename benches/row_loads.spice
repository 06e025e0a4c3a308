* ---------------------------------------------------------------
* row_loads.spice: unselected rows and periphery wire of the decoder
* ---------------------------------------------------------------
* One nfet a line carries the summed gate width: 32 access gates of
* 0.64 um on WL, 32 stack gates of 0.6 um and two replica gates of
* 1.2 um on RWL. Row wire is 0.6 fF a cell, the replica included on RWL.
.subckt row_load WL RWL VSS
XWL_GATE  VSS WL  VSS VSS sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.94 as=5.94 pd=41.54 ps=41.54
XRWL_GATE VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=21.60 l=0.15 ad=6.26 as=6.26 pd=43.78 ps=43.78
Cwire_wl  WL  VSS 9.6f
Cwire_rwl RWL VSS 10.2f
.ends row_load
Xload0  wl0  rwl0  0 row_load
Xload1  wl1  rwl1  0 row_load
Xload2  wl2  rwl2  0 row_load
Xload3  wl3  rwl3  0 row_load
Xload4  wl4  rwl4  0 row_load
Xload6  wl6  rwl6  0 row_load
Xload7  wl7  rwl7  0 row_load
Xload8  wl8  rwl8  0 row_load
Xload9  wl9  rwl9  0 row_load
Xload11 wl11 rwl11 0 row_load
Xload12 wl12 rwl12 0 row_load
Xload13 wl13 rwl13 0 row_load
Xload14 wl14 rwl14 0 row_load
Xload15 wl15 rwl15 0 row_load

* Periphery wire
Cwire_pch_b pch_b 0 10.20f
Cwire_sae   sae   0 9.60f
Cwire_wde   wde   0 9.60f
Cwire_len   len   0 13.20f
Cwire_re    re    0 6.24f
Cwire_we    we    0 6.24f
Cwire_done  done  0 10.20f
Cwire_cenl  cenl  0 1.50f
Cwire_wenl  wenl  0 1.50f
Cwire_al0   al0   0 3.00f
Cwire_al1   al1   0 3.00f
Cwire_al2   al2   0 3.00f
Cwire_al3   al3   0 3.00f
