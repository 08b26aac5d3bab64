# Test runner cases

Test files for tests/runner.test, which runs tests/all.tcl on this folder. They are not run by the
suite itself, because tests/all.tcl reads only the .test files directly under tests/.

| file | what it does |
|---|---|
| passing.test | one test that passes |
| failing.test | one test that fails |
| early_exit.test | calls `exit 0` before its tests, so it never prints its counts |
