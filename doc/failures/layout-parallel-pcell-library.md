# Two layout builds at once lost a block

## Symptom

Two make targets that each depend on `layout` were started together in one checkout (the three-check and the five-check seed records). One of them stopped in `layout/sample_hold.py` with the kit's "FileNotFoundError: /tmp/bondpad_code_pre.py", followed by our own "the kit has no PCell nmos". The other target built all three blocks and went on.

## Cause

The kit's PCell library writes a helper file under the fixed name /tmp/bondpad_code_pre.py when KLayout loads it, and deletes it again. Two KLayout processes that load the library at the same moment race on that file, and the loser comes up with no PCells at all. Our drawing helper then refuses to draw, as it should.

## Fix

None in the kit, which we do not edit. We never start two layout builds on one machine at the same time: a second long target is started with `make -o layout` once the GDS files exist. `make test` builds the three blocks one after the other. We have not looked at whether a fault's layout build inside signoff can meet the race, and no CI run so far has shown it.
