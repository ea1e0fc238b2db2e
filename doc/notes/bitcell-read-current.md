# Bitcell read current and wordline load

## Design

The bitcell is a 6T cell with long-channel access and pull-up devices. The first table gives the first cut's sizes, and the last section gives today's (pull-down 0.15/0.13 um, access 0.15/2 um).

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

## Partial swing on floating bitlines

The access length is now 2 um and the pull-down 0.15/0.13 um, 15 times the access device's W/L. On one cell discharging a bitline with the column's load (about 19 fF at tt) for an ideal 1.55 ns wordline, the swing was 0.68 V at tt, 0.51 V at ss, 0.69 V at ff, 0.57 V at sf and 0.42 V at fs, and the write flipped the cell in 432 ps at sf. In the column's decision deck the flip takes 531 ps at tt, 736 ps at ss and 724 ps at ff (`signoff sim signoff/iricol.toml sa_decide --corner ss,ff,tt`, cells of commit aa16a5f), within the 2 ns of the write_flip row but over the 0.6 ns budget.

The read swing and the write speed cannot both be met with this access device, because it sets both. At L = 2.8 um the tt swing was still 0.64 V, and the flip took 1.16 ns at fs and 1.56 ns at ff. A wider pull-down (0.2 to 0.4 um) slowed the flip, so it stays at the minimum. The swing at tt therefore stays above the 0.6 V budget, and the way left to cut it is a shorter wordline pulse from the controller.
