Whole sign-off run killed by the memory limit
=============================================

The first whole ``signoff run`` started every bench run at once (``-j 40``), with two ngspice
processes a run. The dco decks (osc, lock and power benches) each hold about 3 GB once the
kit's models are expanded over some 3000 transistors, and with the 20 mismatch samples of the
detector and the divider's runs beside them the machine's 23 GB ran out within two minutes.
The kernel's memory killer ended four ngspice processes: the osc bench at ss, the power bench
at tt and the first run of the lock bench at ss and ff. Those benches then failed, and the rest
of the run went on.

Fix
---

The Makefile now starts at most ten bench runs at once (``SIGNOFF_JOBS``) and caps every bench
at one ngspice process at a time (``SIGNOFF_WORKERS``, passed to the benches as
``TXPLL_WORKERS``). Run order follows the rows, so the detector's mismatch samples finish
first and the three lock runs then start within the first minutes. CI also adds 16 GB of
swap where the machine allows it, as a margin. A whole run is then expected to take about an
hour and a half, mostly the lock bench at each corner.
