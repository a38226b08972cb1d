ngspice exits 0 after many failures
===================================

ngspice 45 in batch mode returns exit code 0 after several failures that void
a run, so a bench that trusted the exit code alone would report stale or
missing figures as results. We saw it on small decks run with ``ngspice -b``:

============================================  =========  ===========================================
Failure                                       Exit code  Log line
============================================  =========  ===========================================
Measure that finds no crossing                0          ``Error: measure NAME ... out of interval``
Syntax error inside ``.control``              0          ``PPerror: syntax error in line segment``
Misspelt control command                      0          ``NAME: no such command available``
d_cosim library that can't be loaded          0          ``Cannot open shared library ...``
Missing subcircuit or model                   1          ``unknown subckt``, ``could not find a valid modelname``
Missing include file                          1          ``Could not find include file``
Timestep too small in a transient             1          ``doAnalyses: TRAN: Timestep too small``
============================================  =========  ===========================================

A failed measure also leaves the vector of an earlier successful ``meas`` of
the same name in place, so an echo after it prints the old value.

Fix: ``txpll.spice.run`` fails a run on a non-zero exit code and also on any
of these log lines, and a deck that expects a measure to fail names it in
``may_fail`` and echoes it only under ``if length(NAME) > 0``. The cases are
kept as tests in the ``test_spice`` suite, which runs each on real ngspice.
