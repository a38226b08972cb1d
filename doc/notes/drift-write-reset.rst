Reset during a drift write
==========================

The drift writer changes row, column and data on a falling edge and raises the
strobe on the following rising edge, so the lines are steady for half a cycle on
both sides of every strobe pulse. An asynchronous reset is the exception. When
``rst_n`` falls inside a strobe pulse, the strobe and the address lines clear at
the same instant, and the cell being written may keep either value.

We saw it in the drift testbench (Icarus, ``tb_drift``), where the second reset
lands 7 ns into a pulse and cuts it short. No change is made for it, because
every reset is followed by a complete rewrite of all 32 cells before the loop
closes. The test exempts only changes made at a reset edge from the half-cycle
check, and requires the full 32 writes in each stretch after a release.
