Icarus rejects ``cell`` as a signal name
========================================

The first drift tracker held the index of the cell to write in a signal named
``cell``. Icarus 13 stopped at that declaration with a bare syntax error and a
second one on line 1 of the file, and every later use of the name failed too.
``cell`` is a keyword of Verilog configurations, so Icarus reserves it even in
a module that uses no configuration. Verilator and Yosys with read_slang had
accepted the same file.

Fix: the signal is called ``target``. We met this compiling ``tb_logic`` with
the new modules.
