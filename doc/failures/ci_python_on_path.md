# CI ran the tests on a Python without pytest

## Failure

A CI run of the project stopped after 5 s with exit code 2: `python3 -m pytest -q tests` ended in
"No module named pytest". The python3 first on that run's PATH was a separate Python 3.11 install,
not Debian's.

## Cause

`.ci/run` installed Debian's python3-pytest, which goes into Debian's own interpreter
(/usr/bin/python3), but the Makefile called whatever `python3` came first on PATH.

## Fix

The Makefile's PYTHON defaults to /usr/bin/python3, and `.ci/run` checks pytest on that
interpreter, installs python3-pytest for it when missing, and passes it to `make check`.
