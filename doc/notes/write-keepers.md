# Write-driver keepers during a read

## Failure
In the first cut the write driver's cross-coupled PMOS keepers drew 0.96 pJ a read at tt, because they recharged bitlines that the sense amplifier's kickback had pulled down, against a budget of 0.02 pJ for all sixteen columns.

## Cause
The keepers were tied straight to VDD, so they conducted whenever one bitline fell below the other by a threshold, in every read.

## Fix
The keepers now take their supply through a 0.3/0.13 um PMOS header that an inverter on WDEN turns on only during a write. In the column's decision deck the write-driver supply then carries about 7 aC over a read (`signoff sim signoff/iricol.toml sa_decide`, cells of commit aa16a5f), and the write still flips the cell within the 2 ns row.
