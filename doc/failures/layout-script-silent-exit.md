# Layout script that failed and exited 0

**Symptom.** The first `make layout` printed nothing, returned 0 and wrote no GDS.

**Cause.** The script stopped on one of its own table checks with `raise SystemExit("message")`. KLayout 0.30.8 run as `klayout -zz -r` treats that as a normal end, drops the message and returns 0, so make went on as if the layout had been drawn. A later step would then have judged an old GDS or failed on a missing one, far from the cause.

**Fix.** layout/pixel.py raises its own exception (LayoutError) for every table or drawing error. KLayout prints it with the line and returns 1, so `make layout` stops there. layout/plot.py does the same for a missing GDS.
