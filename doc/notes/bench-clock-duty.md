# Whole-channel bench clock at the wrong duty cycle

The first convert run gave codes that changed only every few samples. A debug
run that saved CK2X showed it high for 6.15 ns of each 6.25 ns period.

Cause: fletsub.gen_benches gave the clock source a pulse width of half a CK2X
period instead of a quarter of the sample period.

Fix: the width is T/4 less the edge time, and tests/test_gen_benches.py now
checks the period, the duty cycle and the first edge of every generated clock,
as well as where reset and SYNC fall.
