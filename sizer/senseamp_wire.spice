* Sense amplifier wire for the sizer
* Estimates for the first sizing of the redrawn core: each node's wire in one column of the
* drawn slice of commit b1d32c6 (slice4 layout note), with the old node's figure for the new
* nodes (SAE_L from the tail line, X_BL and X_BLB from the first inverters' outputs, TAIL and
* SAE_B guessed); SAE is a quarter of the slice's extracted sense-enable wire.
XWSAE SAE VSS cparasitic c=4.3f
XWSAEB SAE_B VSS cparasitic c=1.5f
XWSAEL SAE_L VSS cparasitic c=4.3f
XWTAIL TAIL VSS cparasitic c=2.0f
XWMIDBL MID_BL VSS cparasitic c=4.3f
XWMIDBLB MID_BLB VSS cparasitic c=4.3f
XWOUTBL OUT_BL VSS cparasitic c=3.3f
XWOUTBLB OUT_BLB VSS cparasitic c=3.3f
XWXBL X_BL VSS cparasitic c=2.0f
XWXBLB X_BLB VSS cparasitic c=2.0f
XWSR SR VSS cparasitic c=3.0f
XWSRB SRB VSS cparasitic c=3.0f
