# Seed record that showed the trim's time as the run's

**Symptom.** The analysis time column of doc/recon_seeds_extracted.md reads 10 to 12 s for every seed, while a recon run takes several minutes.

**Cause.** A recon run first searches the trim point in six short transients, and ngspice prints a "Total analysis time" line after each of them and after the column run. benches/recon_seeds.py took the first of these lines, which is the first trim run's.

**Fix.** The script sums every analysis time of the run's log, as benches/cpu_report.py does, and a test case with a trim run ahead of the column run holds it. The committed record of the extracted seeds was made before the fix, and its run folders are gone, so its analysis column still shows the first trim run's time. Its other figures are not affected.
