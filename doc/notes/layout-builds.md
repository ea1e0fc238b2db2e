# Layout builds

`make layout` runs `layout/bitcell.py` and `layout/slice4.py` in `klayout -zz -r` with the kit's PCells, and writes `build/gds/`. The benches of every configuration read those files, so `make pytest` and `make signoff` both build them first.

## Failure: two fault builds broke each other

The first sign-off run with both of slice4's planted faults stopped with "the fault's build failed" and a `FileNotFoundError` for `/tmp/bondpad_code_pre.py`. The kit's PCell library writes a preprocessed copy of some of its modules under a fixed name in the temporary folder, imports it and deletes it. signoff built the two faults' copies at the same time, so one build deleted the file that the other was importing. The Makefile now gives every layout build the project copy's own temporary folder (`TMPDIR=build/tmp`), and the same run then built both faults and caught the input-finger fault by lvs.

## Failure: the column bench tests ran without the layouts

Once slice4 and the bitcell had layout keys in `signoff/iricol.toml`, the two tests of `tests/test_benches.py` that run offset samples found no run log. They copy the project into a temporary folder, and the copy held no `build/gds/`, so signoff could not extract the drawn cells. The tests now copy `build/gds/` too and fail with a plain message when either file is missing.
