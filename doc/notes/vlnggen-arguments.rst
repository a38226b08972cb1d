vlnggen needs ``--`` before Verilator options
=============================================

``ngspice vlnggen -I<rtl> <rtl>/txpll_logic_cosim.v`` builds nothing. ngspice reads
the ``-I`` argument as its own options, reports that comments and warnings go
to a log file named after the tail of the include path, and stops, so no
library appears. We met it when building the co-simulation library from the
project root.

Fix: everything meant for Verilator follows ``--``, as in

.. code-block:: sh

   cd build/cosim && ngspice vlnggen -- --top-module txpll_logic_cosim -I../../rtl ../../rtl/txpll_logic_cosim.v

The script exits 0 even when Verilator fails, so a build must check that
``txpll_logic_cosim.so`` exists afterwards. The build takes about 15 s on this machine.
