"""Faults the tests make: edits of copies of what patap draws (shapes, GDS files) and of the netlists it writes.
patap itself carries no fault switch; every faulty copy is made here, by the test that checks it."""
