* Column under test
* slice4 with column 1 on a full bitline: its sixteen cells in checkerboard, the bitline
* wire of the array, and the cell of row 1 on each of the other three columns
.subckt model_column bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden data vpre vsa vwd varray
Xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 data data data data q0 q1 q2 q3 pre_n sae wden vpre vsa vwd 0 slice4

* sense amplifier outputs
Xcq0 q0 0 cparasitic c=5f
Xcq1 q1 0 cparasitic c=5f
Xcq2 q2 0 cparasitic c=5f
Xcq3 q3 0 cparasitic c=5f

* column 1, one cell per row
Xcell0 bl1 blb1 wl0 varray 0 bitcell
Xcell1 bl1 blb1 wl1 varray 0 bitcell
Xcell2 bl1 blb1 wl2 varray 0 bitcell
Xcell3 bl1 blb1 wl3 varray 0 bitcell
Xcell4 bl1 blb1 wl4 varray 0 bitcell
Xcell5 bl1 blb1 wl5 varray 0 bitcell
Xcell6 bl1 blb1 wl6 varray 0 bitcell
Xcell7 bl1 blb1 wl7 varray 0 bitcell
Xcell8 bl1 blb1 wl8 varray 0 bitcell
Xcell9 bl1 blb1 wl9 varray 0 bitcell
Xcell10 bl1 blb1 wl10 varray 0 bitcell
Xcell11 bl1 blb1 wl11 varray 0 bitcell
Xcell12 bl1 blb1 wl12 varray 0 bitcell
Xcell13 bl1 blb1 wl13 varray 0 bitcell
Xcell14 bl1 blb1 wl14 varray 0 bitcell
Xcell15 bl1 blb1 wl15 varray 0 bitcell

* row 1 on the other columns
Xcell1_0 bl0 blb0 wl1 varray 0 bitcell
Xcell1_2 bl2 blb2 wl1 varray 0 bitcell
Xcell1_3 bl3 blb3 wl1 varray 0 bitcell

* bitline wire, as in the array
Xwire_bl0 bl0 0 cparasitic c=9f
Xwire_blb0 blb0 0 cparasitic c=9f
Xwire_bl1 bl1 0 cparasitic c=9f
Xwire_blb1 blb1 0 cparasitic c=9f
Xwire_bl2 bl2 0 cparasitic c=9f
Xwire_blb2 blb2 0 cparasitic c=9f
Xwire_bl3 bl3 0 cparasitic c=9f
Xwire_blb3 blb3 0 cparasitic c=9f
.ends model_column

* checkerboard in the instance Xcolumn of the decks: row r of column c holds 1 when r + c is odd
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0 v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0 v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0 v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0 v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0 v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0 v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0 v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0 v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(xcolumn.xcell1_0.q)={vdd} v(xcolumn.xcell1_0.qb)=0 v(xcolumn.xcell1_2.q)={vdd} v(xcolumn.xcell1_2.qb)=0
.ic v(xcolumn.xcell1_3.q)=0 v(xcolumn.xcell1_3.qb)={vdd}
