# Bitcell read current and wordline load

## Design

The bitcell is a 6T cell with long-channel access and pull-up devices.

| Device | W / L (um) | Reason |
| --- | --- | --- |
| Pull-down XMN1, XMN2 | 0.2 / 0.13 | Short channel leaks least when hot and is several times stronger than the access |
| Pull-up XMP1, XMP2 | 0.15 / 1 | Weak enough for the access to overpower it at sf |
| Access XMA1, XMA2 | 0.15 / 1 | Sets the read current on a 30 fF bitline |

## Failure

The first target asked for about 0.3 V of bitline differential at tt after 1.9 ns, a wordline load of about 25 fF and a cell leakage of about 10 nA at ff and 125 C. These cannot all be met in sg13_lv at the minimum width of 0.15 um.

## Cause

A read current of about 5 uA at tt needs an access length of about 4 um, which is about 4.7 fF of gate per device and about 160 fF per wordline. A 25 fF wordline allows an access length of only about 0.4 um, which reads at more than 30 uA. Note that long-channel lv NMOS devices leak more than short ones at ff and 125 C (0.15 um wide at 1.32 V: 2.2 nA at L = 0.13 um, 18 nA at L = 1 um), so a longer access does not cut the leakage either.

## Fix

The access length was set to 1 um as a compromise. You get a wordline of about 47 fF, a read differential well above the 150 mV floor at every corner and a write that flips in about 0.25 ns. The cost is a larger bitline swing than planned and about 20 nA of leakage per cell at ff and 125 C, almost all of it from the bitline through the access device of the low node.

| Access L (um) | bl_dv at tt (mV) | bl_dv at ss (mV) | t_flip at sf (ns) | Gate per access (fF) |
| --- | --- | --- | --- | --- |
| 1 | 898 | 611 | 0.22 | 1.2 |
| 1.5 | 681 | 461 | 0.33 | 1.8 |
| 2 | 532 | 364 | 0.46 | 2.4 |

If the bitlines are left floating in standby instead of being held high, the access leakage stops once the bitline has discharged.
