# Measurement tests

The whole-circuit figures come from two post scripts, `measure/sram.py` for the sram bench and `measure/standby.py` for the standby bench. Both read an ngspice binary raw file through `measure/waves.py`. The tests in `tests/test_measure.py` feed them synthetic records whose every figure is known, so a test fails when the script finds the wrong edge, the wrong window or the wrong supply. You run them with:

    build/venv/bin/python -m pytest tests/test_measure.py -v -s

Each test prints what it checks. Small input files for the refused cases (garbled sequences and node lists, an ASCII raw file, a raw file with an unreadable variable count) are kept in `tests/cases/measure/`.

## The synthetic sram record

The record follows the bench's own access list (`benches/sram_sequence.csv`) on a 5 ps grid and ends 12 ns after the last access starts. Every level moves with a 50 ps ramp, so each crossing at VDD/2 lies 25 ps after the ramp starts.

| Event | Time in the ideal record |
|---|---|
| Wordline rise | 0.6 ns after E0 |
| PRE_N release | 0.4 ns after E0 |
| SAE rise (reads) | 0.5 ns after E1 |
| Q of bit n (reads) | 0.9 ns + n times 10 ps after E1 |
| Cell crossing (writes) | 0.4 ns after the wordline rise |
| Bitlines | at VDD, 0.2 V lower from the wordline rise until PRE_N falls |

The ideal record therefore gives 320 bits, an access time of 3.05 ns, a flip of 0.4 ns, E0 to WL of 0.6 ns, E1 to SAE of 0.5 ns and a restore time of 0.02 ns.

Each supply pin carries its own current. Every timed read draws two 0.3 ns pulses on each pin, one 0.2 ns after E0 and one ending 0.2 ns before E3, and every other access draws one pulse of five times the early height in its middle period.

| Pin | Early pulse (uA) | Late pulse (uA) | Charge per read (fC) |
|---|---|---|---|
| ctrl | 100 | 40 | 42 |
| dec | 200 | 80 | 84 |
| array | 300 | 120 | 126 |
| pre | 400 | 160 | 168 |
| sa | 500 | 200 | 210 |
| wd | 600 | 240 | 252 |

The read energy is then 882 fC times VDD, 1.058 pJ at 1.2 V. Because the pulses sit at both ends of the window and no pin matches another, a window moved by one period, a window of two periods, one pin summed alone or one pin read in place of another each gives a figure that is off by more than 5 %.

The variants of the record add one fault each: a read 0.5 ns slow, a flip of 1.1 ns, a wordline 0.25 ns late, an SAE 0.3 ns late, bitlines restored 0.5 ns late or not by E3, a Q bit that never moves, a Q bit that moves before E1, a Q bit that falls back before E3, or a bump on one bitline or one unselected wordline. The slow read, flip, wordline, SAE and restore are placed at the first instance in one record and at the last in another, so the worst case must be found whichever comes first.

A Q bit that does not reach its value by E3 is lost twice, because the next read finds it already at that read's value. Such a record therefore counts 318 bits.

## The synthetic standby record

The standby record holds every storage node of `benches/standby_nodes.csv` at its rail. The pins draw 0.5, 1.0, 1.5, 2.0, 2.5 and 3.0 uA (10.5 uA in all) from 25 ns on, and ten times as much before that, so an average that reaches back before 30 ns or leaves out a pin is wrong. The script averages over the last 10 ns and refuses a record whose window would start before 20 ns, so a 30 ns record is the shortest that passes. Records of 29 ns and 12.5 ns must fail with an error that gives the record's length.

## Inputs that must fail

A missing raw file, a truncated one, an ASCII one, a non-finite value, a missing vector, a missing sequence file, a garbled or empty sequence, a sequence without a timed read, a garbled or empty node list and an unusable `SIGNOFF_VDD` are all refused. The tests check the text of each error. The post scripts print it after `sram measure:` or `standby measure:` and exit with 1, so the sign-off run reports the failure instead of a figure.

One test also checks that the `.save` lines of `benches/sram_stimulus.inc` hold exactly the vectors that the sram script reads, and that the script runs on a record with only those vectors.

## Checking that the tests can fail

Each feature was broken in a temporary copy of `measure`, `tests` and `benches`, and the whole test file was run in that copy (`python -m pytest tests/test_measure.py`, 2026-12-25). Every mutation below made at least one test fail. When you change a script, break the feature you changed in the same way and confirm that a test fails before you rely on it.

| Mutation | Tests that failed |
|---|---|
| Best flip instead of the worst | test_worst_case_in_either_order (both orders) |
| Flip of the last write only | test_worst_case_in_either_order[worst_first] |
| Flip of the first write only | test_worst_case_in_either_order[worst_last] |
| Best E0 to WL instead of the worst | test_worst_case_in_either_order (both orders) |
| E0 to WL of the last access only | test_worst_case_in_either_order[worst_first] |
| E0 to WL of the first access only | test_worst_case_in_either_order[worst_last] |
| Best E1 to SAE instead of the worst | test_worst_case_in_either_order (both orders) |
| Best restore instead of the worst | test_known_answer, test_worst_case_in_either_order (both orders), test_bitline_not_back_by_e3_fails |
| Restore without the check that the bitlines are back at E3 | test_bitline_not_back_by_e3_fails |
| Best read instead of the worst | test_worst_case_in_either_order (both orders), test_read_without_output_edge_fails |
| First read only | test_worst_case_in_either_order[worst_last], test_read_without_output_edge_fails |
| Earliest bit of a read instead of the latest | test_known_answer, test_worst_case_in_either_order (both orders), test_bit_must_start_from_its_complement |
| Bit counted without its complement at E1 | test_bit_must_start_from_its_complement, test_bit_must_hold_its_value_at_e3, test_read_without_output_edge_fails |
| Bit counted without its value at E3 | test_bit_must_hold_its_value_at_e3, test_read_without_output_edge_fails |
| One supply summed for the energy | test_charge_of_each_supply |
| One supply read for every pin | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure, test_missing_vector_fails |
| The sa pin read for the precharge | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure, test_missing_vector_fails |
| Energy window a period late | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure |
| Energy window a period early | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure |
| Energy window of two periods | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure |
| Energy averaged over every access | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure |
| Charge printed in pC under the fC name | test_charge_of_each_supply, test_energy_window_is_the_access, test_main_prints_every_figure |
| Bitline figure not clipped at 0 | test_bitline_below_vdd_reads_zero |
| Bitline figure over BL only | test_bitline_above_vdd (the two BLB cases) |
| Bitline figure over 15 columns | test_bitline_above_vdd[xip.blb15-0.075] |
| Bitline figure over the timed reads only | test_bitline_above_vdd (all three cases) |
| Standby window allowed before 20 ns | test_standby_window_starts_at_20_ns |
| Standby current of one supply | test_standby_known_current, test_standby_missing_supply_fails |
| Standby current over the whole record | test_standby_known_current |
| Standby window of 20 ns | test_standby_known_current, test_standby_window_starts_at_20_ns |
| Standby rail check dropped | test_standby_node_off_rail_fails |

Note that a mutation that replaces the running worst with a best must start from a large value (999 ns), not from 0. Started from 0, it treats an access with no figure as unset and can pass by chance, so such a run tells you nothing about the test.
