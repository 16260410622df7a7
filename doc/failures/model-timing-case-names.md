# Model's timing cases read as bad frame tables

**Symptom.** With the model's five-check tests added, `python3 -m pytest -q` failed in `test_every_bad_table_is_listed` of the frame timing tests, while the model's own tests passed.

**Cause.** The frame timing tests take every `tests/cases/timing_*.toml` to be one of their bad tables, each with the error that the generator must give. The model's new cases (a five-check table with check 4 as the worst, a three-check one with check 2, a garbled one and one without a fifth reset) were named `timing_*.toml` too.

**Fix.** The model's cases are named `model_timing_*.toml`. The whole test suite then passed (314 tests).
