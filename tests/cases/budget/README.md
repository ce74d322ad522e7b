# Synthetic budget case

A small made-up sign-off run for tests/test_budget.py: three corners (tt, slow, fast), four mismatch samples, one schematic run and three extra runs. The run folders under run/, schematic/ and extra/ are written by `python3 tests/cases/budget/make_case.py`; do not edit them by hand. limits.toml and run/report.json are typed in.
