* one column of the periphery on 25 fF bitlines
.include @CELLS@/precharge.spice
.include @CELLS@/senseamp.spice
.include @CELLS@/writedrv.spice
.include @CELLS@/bitcell.spice
Xpre bl blb pre_n vpre precharge
Xsa bl blb sae q vsa 0 senseamp
Xwd bl blb d wden vwd 0 writedrv
Xcell bl blb wl vcell 0 bitcell
Xcbl bl 0 cparasitic c=25f
Xcblb blb 0 cparasitic c=25f
Cq q 0 5f
Vpre vpre 0 {vdd}
Vsa vsa 0 {vdd}
Vwd vwd 0 {vdd}
Vcell vcell 0 {vdd}
