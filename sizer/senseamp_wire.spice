* Sense amplifier wire for the sizer
* Estimates for the first sizing of the reworked output stage: each node's wire in one column
* of the drawn slice of commit b1d32c6 (slice4 layout note), with the first inverters' outputs
* standing in for X_BL and X_BLB and TAIL guessed; SAE is half the slice's extracted
* sense-enable wire, as the column's share of the line and of the run to the tails.
XWSAE SAE VSS cparasitic c=8.6f
XWTAIL TAIL VSS cparasitic c=2.0f
XWMIDBL MID_BL VSS cparasitic c=4.3f
XWMIDBLB MID_BLB VSS cparasitic c=4.3f
XWOUTBL OUT_BL VSS cparasitic c=3.3f
XWOUTBLB OUT_BLB VSS cparasitic c=3.3f
XWXBL X_BL VSS cparasitic c=2.0f
XWXBLB X_BLB VSS cparasitic c=2.0f
XWSR SR VSS cparasitic c=3.0f
XWSRB SRB VSS cparasitic c=3.0f
