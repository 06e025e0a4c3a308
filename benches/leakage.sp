Standby leakage of the 16 x 16 array
* ---------------------------------------------------------------
* leakage.sp: array standby current, all 0 and all 1
* ---------------------------------------------------------------
.csparam vdd_c = {vdd}
.param pattern=0
.include spice/array.spice

Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13
+ blb14 blb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11
+ rbl12 rbl13 rbl14 rbl15 rrbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdda 0 array

* Supply and standby levels
Vvdda  vdda   0 {vdd}
Vcolumn column 0 {vdd}
Vrow   row    0 0
Rbl0    column bl0    50
Rbl1    column bl1    50
Rbl2    column bl2    50
Rbl3    column bl3    50
Rbl4    column bl4    50
Rbl5    column bl5    50
Rbl6    column bl6    50
Rbl7    column bl7    50
Rbl8    column bl8    50
Rbl9    column bl9    50
Rbl10   column bl10   50
Rbl11   column bl11   50
Rbl12   column bl12   50
Rbl13   column bl13   50
Rbl14   column bl14   50
Rbl15   column bl15   50
Rblb0   column blb0   50
Rblb1   column blb1   50
Rblb2   column blb2   50
Rblb3   column blb3   50
Rblb4   column blb4   50
Rblb5   column blb5   50
Rblb6   column blb6   50
Rblb7   column blb7   50
Rblb8   column blb8   50
Rblb9   column blb9   50
Rblb10  column blb10  50
Rblb11  column blb11  50
Rblb12  column blb12  50
Rblb13  column blb13  50
Rblb14  column blb14  50
Rblb15  column blb15  50
Rrbl0   column rbl0   50
Rrbl1   column rbl1   50
Rrbl2   column rbl2   50
Rrbl3   column rbl3   50
Rrbl4   column rbl4   50
Rrbl5   column rbl5   50
Rrbl6   column rbl6   50
Rrbl7   column rbl7   50
Rrbl8   column rbl8   50
Rrbl9   column rbl9   50
Rrbl10  column rbl10  50
Rrbl11  column rbl11  50
Rrbl12  column rbl12  50
Rrbl13  column rbl13  50
Rrbl14  column rbl14  50
Rrbl15  column rbl15  50
Rrrbl   column rrbl   50
Rwl0    row    wl0    50
Rwl1    row    wl1    50
Rwl2    row    wl2    50
Rwl3    row    wl3    50
Rwl4    row    wl4    50
Rwl5    row    wl5    50
Rwl6    row    wl6    50
Rwl7    row    wl7    50
Rwl8    row    wl8    50
Rwl9    row    wl9    50
Rwl10   row    wl10   50
Rwl11   row    wl11   50
Rwl12   row    wl12   50
Rwl13   row    wl13   50
Rwl14   row    wl14   50
Rwl15   row    wl15   50
Rrwl0   row    rwl0   50
Rrwl1   row    rwl1   50
Rrwl2   row    rwl2   50
Rrwl3   row    rwl3   50
Rrwl4   row    rwl4   50
Rrwl5   row    rwl5   50
Rrwl6   row    rwl6   50
Rrwl7   row    rwl7   50
Rrwl8   row    rwl8   50
Rrwl9   row    rwl9   50
Rrwl10  row    rwl10  50
Rrwl11  row    rwl11  50
Rrwl12  row    rwl12  50
Rrwl13  row    rwl13  50
Rrwl14  row    rwl14  50
Rrwl15  row    rwl15  50

* Stored pattern
.ic v(xarray.xcell_0_0.q)={pattern*vdd} v(xarray.xcell_0_0.qb)={(1-pattern)*vdd} v(xarray.xcell_0_1.q)={pattern*vdd} v(xarray.xcell_0_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_2.q)={pattern*vdd} v(xarray.xcell_0_2.qb)={(1-pattern)*vdd} v(xarray.xcell_0_3.q)={pattern*vdd} v(xarray.xcell_0_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_4.q)={pattern*vdd} v(xarray.xcell_0_4.qb)={(1-pattern)*vdd} v(xarray.xcell_0_5.q)={pattern*vdd} v(xarray.xcell_0_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_6.q)={pattern*vdd} v(xarray.xcell_0_6.qb)={(1-pattern)*vdd} v(xarray.xcell_0_7.q)={pattern*vdd} v(xarray.xcell_0_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_8.q)={pattern*vdd} v(xarray.xcell_0_8.qb)={(1-pattern)*vdd} v(xarray.xcell_0_9.q)={pattern*vdd} v(xarray.xcell_0_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_10.q)={pattern*vdd} v(xarray.xcell_0_10.qb)={(1-pattern)*vdd} v(xarray.xcell_0_11.q)={pattern*vdd} v(xarray.xcell_0_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_12.q)={pattern*vdd} v(xarray.xcell_0_12.qb)={(1-pattern)*vdd} v(xarray.xcell_0_13.q)={pattern*vdd} v(xarray.xcell_0_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_0_14.q)={pattern*vdd} v(xarray.xcell_0_14.qb)={(1-pattern)*vdd} v(xarray.xcell_0_15.q)={pattern*vdd} v(xarray.xcell_0_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_1_0.q)={pattern*vdd} v(xarray.xcell_1_0.qb)={(1-pattern)*vdd} v(xarray.xcell_1_1.q)={pattern*vdd} v(xarray.xcell_1_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_2.q)={pattern*vdd} v(xarray.xcell_1_2.qb)={(1-pattern)*vdd} v(xarray.xcell_1_3.q)={pattern*vdd} v(xarray.xcell_1_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_4.q)={pattern*vdd} v(xarray.xcell_1_4.qb)={(1-pattern)*vdd} v(xarray.xcell_1_5.q)={pattern*vdd} v(xarray.xcell_1_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_6.q)={pattern*vdd} v(xarray.xcell_1_6.qb)={(1-pattern)*vdd} v(xarray.xcell_1_7.q)={pattern*vdd} v(xarray.xcell_1_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_8.q)={pattern*vdd} v(xarray.xcell_1_8.qb)={(1-pattern)*vdd} v(xarray.xcell_1_9.q)={pattern*vdd} v(xarray.xcell_1_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_10.q)={pattern*vdd} v(xarray.xcell_1_10.qb)={(1-pattern)*vdd} v(xarray.xcell_1_11.q)={pattern*vdd} v(xarray.xcell_1_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_12.q)={pattern*vdd} v(xarray.xcell_1_12.qb)={(1-pattern)*vdd} v(xarray.xcell_1_13.q)={pattern*vdd} v(xarray.xcell_1_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_1_14.q)={pattern*vdd} v(xarray.xcell_1_14.qb)={(1-pattern)*vdd} v(xarray.xcell_1_15.q)={pattern*vdd} v(xarray.xcell_1_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_2_0.q)={pattern*vdd} v(xarray.xcell_2_0.qb)={(1-pattern)*vdd} v(xarray.xcell_2_1.q)={pattern*vdd} v(xarray.xcell_2_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_2.q)={pattern*vdd} v(xarray.xcell_2_2.qb)={(1-pattern)*vdd} v(xarray.xcell_2_3.q)={pattern*vdd} v(xarray.xcell_2_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_4.q)={pattern*vdd} v(xarray.xcell_2_4.qb)={(1-pattern)*vdd} v(xarray.xcell_2_5.q)={pattern*vdd} v(xarray.xcell_2_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_6.q)={pattern*vdd} v(xarray.xcell_2_6.qb)={(1-pattern)*vdd} v(xarray.xcell_2_7.q)={pattern*vdd} v(xarray.xcell_2_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_8.q)={pattern*vdd} v(xarray.xcell_2_8.qb)={(1-pattern)*vdd} v(xarray.xcell_2_9.q)={pattern*vdd} v(xarray.xcell_2_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_10.q)={pattern*vdd} v(xarray.xcell_2_10.qb)={(1-pattern)*vdd} v(xarray.xcell_2_11.q)={pattern*vdd} v(xarray.xcell_2_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_12.q)={pattern*vdd} v(xarray.xcell_2_12.qb)={(1-pattern)*vdd} v(xarray.xcell_2_13.q)={pattern*vdd} v(xarray.xcell_2_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_2_14.q)={pattern*vdd} v(xarray.xcell_2_14.qb)={(1-pattern)*vdd} v(xarray.xcell_2_15.q)={pattern*vdd} v(xarray.xcell_2_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_3_0.q)={pattern*vdd} v(xarray.xcell_3_0.qb)={(1-pattern)*vdd} v(xarray.xcell_3_1.q)={pattern*vdd} v(xarray.xcell_3_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_2.q)={pattern*vdd} v(xarray.xcell_3_2.qb)={(1-pattern)*vdd} v(xarray.xcell_3_3.q)={pattern*vdd} v(xarray.xcell_3_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_4.q)={pattern*vdd} v(xarray.xcell_3_4.qb)={(1-pattern)*vdd} v(xarray.xcell_3_5.q)={pattern*vdd} v(xarray.xcell_3_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_6.q)={pattern*vdd} v(xarray.xcell_3_6.qb)={(1-pattern)*vdd} v(xarray.xcell_3_7.q)={pattern*vdd} v(xarray.xcell_3_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_8.q)={pattern*vdd} v(xarray.xcell_3_8.qb)={(1-pattern)*vdd} v(xarray.xcell_3_9.q)={pattern*vdd} v(xarray.xcell_3_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_10.q)={pattern*vdd} v(xarray.xcell_3_10.qb)={(1-pattern)*vdd} v(xarray.xcell_3_11.q)={pattern*vdd} v(xarray.xcell_3_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_12.q)={pattern*vdd} v(xarray.xcell_3_12.qb)={(1-pattern)*vdd} v(xarray.xcell_3_13.q)={pattern*vdd} v(xarray.xcell_3_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_3_14.q)={pattern*vdd} v(xarray.xcell_3_14.qb)={(1-pattern)*vdd} v(xarray.xcell_3_15.q)={pattern*vdd} v(xarray.xcell_3_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_4_0.q)={pattern*vdd} v(xarray.xcell_4_0.qb)={(1-pattern)*vdd} v(xarray.xcell_4_1.q)={pattern*vdd} v(xarray.xcell_4_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_2.q)={pattern*vdd} v(xarray.xcell_4_2.qb)={(1-pattern)*vdd} v(xarray.xcell_4_3.q)={pattern*vdd} v(xarray.xcell_4_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_4.q)={pattern*vdd} v(xarray.xcell_4_4.qb)={(1-pattern)*vdd} v(xarray.xcell_4_5.q)={pattern*vdd} v(xarray.xcell_4_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_6.q)={pattern*vdd} v(xarray.xcell_4_6.qb)={(1-pattern)*vdd} v(xarray.xcell_4_7.q)={pattern*vdd} v(xarray.xcell_4_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_8.q)={pattern*vdd} v(xarray.xcell_4_8.qb)={(1-pattern)*vdd} v(xarray.xcell_4_9.q)={pattern*vdd} v(xarray.xcell_4_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_10.q)={pattern*vdd} v(xarray.xcell_4_10.qb)={(1-pattern)*vdd} v(xarray.xcell_4_11.q)={pattern*vdd} v(xarray.xcell_4_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_12.q)={pattern*vdd} v(xarray.xcell_4_12.qb)={(1-pattern)*vdd} v(xarray.xcell_4_13.q)={pattern*vdd} v(xarray.xcell_4_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_4_14.q)={pattern*vdd} v(xarray.xcell_4_14.qb)={(1-pattern)*vdd} v(xarray.xcell_4_15.q)={pattern*vdd} v(xarray.xcell_4_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_5_0.q)={pattern*vdd} v(xarray.xcell_5_0.qb)={(1-pattern)*vdd} v(xarray.xcell_5_1.q)={pattern*vdd} v(xarray.xcell_5_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_2.q)={pattern*vdd} v(xarray.xcell_5_2.qb)={(1-pattern)*vdd} v(xarray.xcell_5_3.q)={pattern*vdd} v(xarray.xcell_5_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_4.q)={pattern*vdd} v(xarray.xcell_5_4.qb)={(1-pattern)*vdd} v(xarray.xcell_5_5.q)={pattern*vdd} v(xarray.xcell_5_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_6.q)={pattern*vdd} v(xarray.xcell_5_6.qb)={(1-pattern)*vdd} v(xarray.xcell_5_7.q)={pattern*vdd} v(xarray.xcell_5_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_8.q)={pattern*vdd} v(xarray.xcell_5_8.qb)={(1-pattern)*vdd} v(xarray.xcell_5_9.q)={pattern*vdd} v(xarray.xcell_5_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_10.q)={pattern*vdd} v(xarray.xcell_5_10.qb)={(1-pattern)*vdd} v(xarray.xcell_5_11.q)={pattern*vdd} v(xarray.xcell_5_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_12.q)={pattern*vdd} v(xarray.xcell_5_12.qb)={(1-pattern)*vdd} v(xarray.xcell_5_13.q)={pattern*vdd} v(xarray.xcell_5_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_5_14.q)={pattern*vdd} v(xarray.xcell_5_14.qb)={(1-pattern)*vdd} v(xarray.xcell_5_15.q)={pattern*vdd} v(xarray.xcell_5_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_6_0.q)={pattern*vdd} v(xarray.xcell_6_0.qb)={(1-pattern)*vdd} v(xarray.xcell_6_1.q)={pattern*vdd} v(xarray.xcell_6_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_2.q)={pattern*vdd} v(xarray.xcell_6_2.qb)={(1-pattern)*vdd} v(xarray.xcell_6_3.q)={pattern*vdd} v(xarray.xcell_6_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_4.q)={pattern*vdd} v(xarray.xcell_6_4.qb)={(1-pattern)*vdd} v(xarray.xcell_6_5.q)={pattern*vdd} v(xarray.xcell_6_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_6.q)={pattern*vdd} v(xarray.xcell_6_6.qb)={(1-pattern)*vdd} v(xarray.xcell_6_7.q)={pattern*vdd} v(xarray.xcell_6_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_8.q)={pattern*vdd} v(xarray.xcell_6_8.qb)={(1-pattern)*vdd} v(xarray.xcell_6_9.q)={pattern*vdd} v(xarray.xcell_6_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_10.q)={pattern*vdd} v(xarray.xcell_6_10.qb)={(1-pattern)*vdd} v(xarray.xcell_6_11.q)={pattern*vdd} v(xarray.xcell_6_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_12.q)={pattern*vdd} v(xarray.xcell_6_12.qb)={(1-pattern)*vdd} v(xarray.xcell_6_13.q)={pattern*vdd} v(xarray.xcell_6_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_6_14.q)={pattern*vdd} v(xarray.xcell_6_14.qb)={(1-pattern)*vdd} v(xarray.xcell_6_15.q)={pattern*vdd} v(xarray.xcell_6_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_7_0.q)={pattern*vdd} v(xarray.xcell_7_0.qb)={(1-pattern)*vdd} v(xarray.xcell_7_1.q)={pattern*vdd} v(xarray.xcell_7_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_2.q)={pattern*vdd} v(xarray.xcell_7_2.qb)={(1-pattern)*vdd} v(xarray.xcell_7_3.q)={pattern*vdd} v(xarray.xcell_7_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_4.q)={pattern*vdd} v(xarray.xcell_7_4.qb)={(1-pattern)*vdd} v(xarray.xcell_7_5.q)={pattern*vdd} v(xarray.xcell_7_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_6.q)={pattern*vdd} v(xarray.xcell_7_6.qb)={(1-pattern)*vdd} v(xarray.xcell_7_7.q)={pattern*vdd} v(xarray.xcell_7_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_8.q)={pattern*vdd} v(xarray.xcell_7_8.qb)={(1-pattern)*vdd} v(xarray.xcell_7_9.q)={pattern*vdd} v(xarray.xcell_7_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_10.q)={pattern*vdd} v(xarray.xcell_7_10.qb)={(1-pattern)*vdd} v(xarray.xcell_7_11.q)={pattern*vdd} v(xarray.xcell_7_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_12.q)={pattern*vdd} v(xarray.xcell_7_12.qb)={(1-pattern)*vdd} v(xarray.xcell_7_13.q)={pattern*vdd} v(xarray.xcell_7_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_7_14.q)={pattern*vdd} v(xarray.xcell_7_14.qb)={(1-pattern)*vdd} v(xarray.xcell_7_15.q)={pattern*vdd} v(xarray.xcell_7_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_8_0.q)={pattern*vdd} v(xarray.xcell_8_0.qb)={(1-pattern)*vdd} v(xarray.xcell_8_1.q)={pattern*vdd} v(xarray.xcell_8_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_2.q)={pattern*vdd} v(xarray.xcell_8_2.qb)={(1-pattern)*vdd} v(xarray.xcell_8_3.q)={pattern*vdd} v(xarray.xcell_8_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_4.q)={pattern*vdd} v(xarray.xcell_8_4.qb)={(1-pattern)*vdd} v(xarray.xcell_8_5.q)={pattern*vdd} v(xarray.xcell_8_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_6.q)={pattern*vdd} v(xarray.xcell_8_6.qb)={(1-pattern)*vdd} v(xarray.xcell_8_7.q)={pattern*vdd} v(xarray.xcell_8_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_8.q)={pattern*vdd} v(xarray.xcell_8_8.qb)={(1-pattern)*vdd} v(xarray.xcell_8_9.q)={pattern*vdd} v(xarray.xcell_8_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_10.q)={pattern*vdd} v(xarray.xcell_8_10.qb)={(1-pattern)*vdd} v(xarray.xcell_8_11.q)={pattern*vdd} v(xarray.xcell_8_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_12.q)={pattern*vdd} v(xarray.xcell_8_12.qb)={(1-pattern)*vdd} v(xarray.xcell_8_13.q)={pattern*vdd} v(xarray.xcell_8_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_8_14.q)={pattern*vdd} v(xarray.xcell_8_14.qb)={(1-pattern)*vdd} v(xarray.xcell_8_15.q)={pattern*vdd} v(xarray.xcell_8_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_9_0.q)={pattern*vdd} v(xarray.xcell_9_0.qb)={(1-pattern)*vdd} v(xarray.xcell_9_1.q)={pattern*vdd} v(xarray.xcell_9_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_2.q)={pattern*vdd} v(xarray.xcell_9_2.qb)={(1-pattern)*vdd} v(xarray.xcell_9_3.q)={pattern*vdd} v(xarray.xcell_9_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_4.q)={pattern*vdd} v(xarray.xcell_9_4.qb)={(1-pattern)*vdd} v(xarray.xcell_9_5.q)={pattern*vdd} v(xarray.xcell_9_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_6.q)={pattern*vdd} v(xarray.xcell_9_6.qb)={(1-pattern)*vdd} v(xarray.xcell_9_7.q)={pattern*vdd} v(xarray.xcell_9_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_8.q)={pattern*vdd} v(xarray.xcell_9_8.qb)={(1-pattern)*vdd} v(xarray.xcell_9_9.q)={pattern*vdd} v(xarray.xcell_9_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_10.q)={pattern*vdd} v(xarray.xcell_9_10.qb)={(1-pattern)*vdd} v(xarray.xcell_9_11.q)={pattern*vdd} v(xarray.xcell_9_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_12.q)={pattern*vdd} v(xarray.xcell_9_12.qb)={(1-pattern)*vdd} v(xarray.xcell_9_13.q)={pattern*vdd} v(xarray.xcell_9_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_9_14.q)={pattern*vdd} v(xarray.xcell_9_14.qb)={(1-pattern)*vdd} v(xarray.xcell_9_15.q)={pattern*vdd} v(xarray.xcell_9_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_10_0.q)={pattern*vdd} v(xarray.xcell_10_0.qb)={(1-pattern)*vdd} v(xarray.xcell_10_1.q)={pattern*vdd} v(xarray.xcell_10_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_2.q)={pattern*vdd} v(xarray.xcell_10_2.qb)={(1-pattern)*vdd} v(xarray.xcell_10_3.q)={pattern*vdd} v(xarray.xcell_10_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_4.q)={pattern*vdd} v(xarray.xcell_10_4.qb)={(1-pattern)*vdd} v(xarray.xcell_10_5.q)={pattern*vdd} v(xarray.xcell_10_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_6.q)={pattern*vdd} v(xarray.xcell_10_6.qb)={(1-pattern)*vdd} v(xarray.xcell_10_7.q)={pattern*vdd} v(xarray.xcell_10_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_8.q)={pattern*vdd} v(xarray.xcell_10_8.qb)={(1-pattern)*vdd} v(xarray.xcell_10_9.q)={pattern*vdd} v(xarray.xcell_10_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_10.q)={pattern*vdd} v(xarray.xcell_10_10.qb)={(1-pattern)*vdd} v(xarray.xcell_10_11.q)={pattern*vdd} v(xarray.xcell_10_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_12.q)={pattern*vdd} v(xarray.xcell_10_12.qb)={(1-pattern)*vdd} v(xarray.xcell_10_13.q)={pattern*vdd} v(xarray.xcell_10_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_10_14.q)={pattern*vdd} v(xarray.xcell_10_14.qb)={(1-pattern)*vdd} v(xarray.xcell_10_15.q)={pattern*vdd} v(xarray.xcell_10_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_11_0.q)={pattern*vdd} v(xarray.xcell_11_0.qb)={(1-pattern)*vdd} v(xarray.xcell_11_1.q)={pattern*vdd} v(xarray.xcell_11_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_2.q)={pattern*vdd} v(xarray.xcell_11_2.qb)={(1-pattern)*vdd} v(xarray.xcell_11_3.q)={pattern*vdd} v(xarray.xcell_11_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_4.q)={pattern*vdd} v(xarray.xcell_11_4.qb)={(1-pattern)*vdd} v(xarray.xcell_11_5.q)={pattern*vdd} v(xarray.xcell_11_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_6.q)={pattern*vdd} v(xarray.xcell_11_6.qb)={(1-pattern)*vdd} v(xarray.xcell_11_7.q)={pattern*vdd} v(xarray.xcell_11_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_8.q)={pattern*vdd} v(xarray.xcell_11_8.qb)={(1-pattern)*vdd} v(xarray.xcell_11_9.q)={pattern*vdd} v(xarray.xcell_11_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_10.q)={pattern*vdd} v(xarray.xcell_11_10.qb)={(1-pattern)*vdd} v(xarray.xcell_11_11.q)={pattern*vdd} v(xarray.xcell_11_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_12.q)={pattern*vdd} v(xarray.xcell_11_12.qb)={(1-pattern)*vdd} v(xarray.xcell_11_13.q)={pattern*vdd} v(xarray.xcell_11_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_11_14.q)={pattern*vdd} v(xarray.xcell_11_14.qb)={(1-pattern)*vdd} v(xarray.xcell_11_15.q)={pattern*vdd} v(xarray.xcell_11_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_12_0.q)={pattern*vdd} v(xarray.xcell_12_0.qb)={(1-pattern)*vdd} v(xarray.xcell_12_1.q)={pattern*vdd} v(xarray.xcell_12_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_2.q)={pattern*vdd} v(xarray.xcell_12_2.qb)={(1-pattern)*vdd} v(xarray.xcell_12_3.q)={pattern*vdd} v(xarray.xcell_12_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_4.q)={pattern*vdd} v(xarray.xcell_12_4.qb)={(1-pattern)*vdd} v(xarray.xcell_12_5.q)={pattern*vdd} v(xarray.xcell_12_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_6.q)={pattern*vdd} v(xarray.xcell_12_6.qb)={(1-pattern)*vdd} v(xarray.xcell_12_7.q)={pattern*vdd} v(xarray.xcell_12_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_8.q)={pattern*vdd} v(xarray.xcell_12_8.qb)={(1-pattern)*vdd} v(xarray.xcell_12_9.q)={pattern*vdd} v(xarray.xcell_12_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_10.q)={pattern*vdd} v(xarray.xcell_12_10.qb)={(1-pattern)*vdd} v(xarray.xcell_12_11.q)={pattern*vdd} v(xarray.xcell_12_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_12.q)={pattern*vdd} v(xarray.xcell_12_12.qb)={(1-pattern)*vdd} v(xarray.xcell_12_13.q)={pattern*vdd} v(xarray.xcell_12_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_12_14.q)={pattern*vdd} v(xarray.xcell_12_14.qb)={(1-pattern)*vdd} v(xarray.xcell_12_15.q)={pattern*vdd} v(xarray.xcell_12_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_13_0.q)={pattern*vdd} v(xarray.xcell_13_0.qb)={(1-pattern)*vdd} v(xarray.xcell_13_1.q)={pattern*vdd} v(xarray.xcell_13_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_2.q)={pattern*vdd} v(xarray.xcell_13_2.qb)={(1-pattern)*vdd} v(xarray.xcell_13_3.q)={pattern*vdd} v(xarray.xcell_13_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_4.q)={pattern*vdd} v(xarray.xcell_13_4.qb)={(1-pattern)*vdd} v(xarray.xcell_13_5.q)={pattern*vdd} v(xarray.xcell_13_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_6.q)={pattern*vdd} v(xarray.xcell_13_6.qb)={(1-pattern)*vdd} v(xarray.xcell_13_7.q)={pattern*vdd} v(xarray.xcell_13_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_8.q)={pattern*vdd} v(xarray.xcell_13_8.qb)={(1-pattern)*vdd} v(xarray.xcell_13_9.q)={pattern*vdd} v(xarray.xcell_13_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_10.q)={pattern*vdd} v(xarray.xcell_13_10.qb)={(1-pattern)*vdd} v(xarray.xcell_13_11.q)={pattern*vdd} v(xarray.xcell_13_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_12.q)={pattern*vdd} v(xarray.xcell_13_12.qb)={(1-pattern)*vdd} v(xarray.xcell_13_13.q)={pattern*vdd} v(xarray.xcell_13_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_13_14.q)={pattern*vdd} v(xarray.xcell_13_14.qb)={(1-pattern)*vdd} v(xarray.xcell_13_15.q)={pattern*vdd} v(xarray.xcell_13_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_14_0.q)={pattern*vdd} v(xarray.xcell_14_0.qb)={(1-pattern)*vdd} v(xarray.xcell_14_1.q)={pattern*vdd} v(xarray.xcell_14_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_2.q)={pattern*vdd} v(xarray.xcell_14_2.qb)={(1-pattern)*vdd} v(xarray.xcell_14_3.q)={pattern*vdd} v(xarray.xcell_14_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_4.q)={pattern*vdd} v(xarray.xcell_14_4.qb)={(1-pattern)*vdd} v(xarray.xcell_14_5.q)={pattern*vdd} v(xarray.xcell_14_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_6.q)={pattern*vdd} v(xarray.xcell_14_6.qb)={(1-pattern)*vdd} v(xarray.xcell_14_7.q)={pattern*vdd} v(xarray.xcell_14_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_8.q)={pattern*vdd} v(xarray.xcell_14_8.qb)={(1-pattern)*vdd} v(xarray.xcell_14_9.q)={pattern*vdd} v(xarray.xcell_14_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_10.q)={pattern*vdd} v(xarray.xcell_14_10.qb)={(1-pattern)*vdd} v(xarray.xcell_14_11.q)={pattern*vdd} v(xarray.xcell_14_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_12.q)={pattern*vdd} v(xarray.xcell_14_12.qb)={(1-pattern)*vdd} v(xarray.xcell_14_13.q)={pattern*vdd} v(xarray.xcell_14_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_14_14.q)={pattern*vdd} v(xarray.xcell_14_14.qb)={(1-pattern)*vdd} v(xarray.xcell_14_15.q)={pattern*vdd} v(xarray.xcell_14_15.qb)={(1-pattern)*vdd}
.ic v(xarray.xcell_15_0.q)={pattern*vdd} v(xarray.xcell_15_0.qb)={(1-pattern)*vdd} v(xarray.xcell_15_1.q)={pattern*vdd} v(xarray.xcell_15_1.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_2.q)={pattern*vdd} v(xarray.xcell_15_2.qb)={(1-pattern)*vdd} v(xarray.xcell_15_3.q)={pattern*vdd} v(xarray.xcell_15_3.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_4.q)={pattern*vdd} v(xarray.xcell_15_4.qb)={(1-pattern)*vdd} v(xarray.xcell_15_5.q)={pattern*vdd} v(xarray.xcell_15_5.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_6.q)={pattern*vdd} v(xarray.xcell_15_6.qb)={(1-pattern)*vdd} v(xarray.xcell_15_7.q)={pattern*vdd} v(xarray.xcell_15_7.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_8.q)={pattern*vdd} v(xarray.xcell_15_8.qb)={(1-pattern)*vdd} v(xarray.xcell_15_9.q)={pattern*vdd} v(xarray.xcell_15_9.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_10.q)={pattern*vdd} v(xarray.xcell_15_10.qb)={(1-pattern)*vdd} v(xarray.xcell_15_11.q)={pattern*vdd} v(xarray.xcell_15_11.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_12.q)={pattern*vdd} v(xarray.xcell_15_12.qb)={(1-pattern)*vdd} v(xarray.xcell_15_13.q)={pattern*vdd} v(xarray.xcell_15_13.qb)={(1-pattern)*vdd}
+ v(xarray.xcell_15_14.q)={pattern*vdd} v(xarray.xcell_15_14.qb)={(1-pattern)*vdd} v(xarray.xcell_15_15.q)={pattern*vdd} v(xarray.xcell_15_15.qb)={(1-pattern)*vdd}

.control
set wr_singlescale
set wr_vecnames
let pattern = 0
while pattern < 2
  if pattern > 0
    alterparam pattern = $&pattern
    reset
  end

  * Saved nodes
  save i(vvdda) i(vcolumn)
  let row = 0
  while row < 16
    let column = 0
    while column < 16
      save v(xarray.xcell_{$&row}_{$&column}.q) v(xarray.xcell_{$&row}_{$&column}.qb)
      let column = column + 1
    end
    let row = row + 1
  end

  tran 0.1n 10n 0 0.5n

  * Every cell holds the pattern at the end
  let sign = 1 - 2 * pattern
  let last = length(time) - 1
  let worst = vdd_c
  let row = 0
  while row < 16
    let column = 0
    while column < 16
      let apart = sign * (v(xarray.xcell_{$&row}_{$&column}.qb)[last] - v(xarray.xcell_{$&row}_{$&column}.q)[last])
      if apart < worst
        let worst = apart
      end
      let column = column + 1
    end
    let row = row + 1
  end
  let state_ok = worst ge 0.8 * vdd_c
  echo "state_ok = $&state_ok"
  if state_ok < 1
    echo "leakage: a cell lost pattern $&pattern"
    quit 1
  end

  wrdata leakage_{$&pattern}.dat i(vvdda) i(vcolumn)
  let pattern = pattern + 1
end
.endc
.end
