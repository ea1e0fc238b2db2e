* Four-column read and write slice
.include precharge.spice
.include senseamp.spice
.include writedrv.spice

.subckt slice4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 D0 D1 D2 D3 Q0 Q1 Q2 Q3 PRE_N SAE WDEN VPRE VSA VWD VSS

* column 0
XPRE0 BL0 BLB0 PRE_N VPRE precharge
XSA0 BL0 BLB0 SAE Q0 VSA VSS senseamp
XWD0 BL0 BLB0 D0 WDEN VWD VSS writedrv

* column 1
XPRE1 BL1 BLB1 PRE_N VPRE precharge
XSA1 BL1 BLB1 SAE Q1 VSA VSS senseamp
XWD1 BL1 BLB1 D1 WDEN VWD VSS writedrv

* column 2
XPRE2 BL2 BLB2 PRE_N VPRE precharge
XSA2 BL2 BLB2 SAE Q2 VSA VSS senseamp
XWD2 BL2 BLB2 D2 WDEN VWD VSS writedrv

* column 3
XPRE3 BL3 BLB3 PRE_N VPRE precharge
XSA3 BL3 BLB3 SAE Q3 VSA VSS senseamp
XWD3 BL3 BLB3 D3 WDEN VWD VSS writedrv

.ends slice4
