d_cosim resolves a relative library path in its own folder
==========================================================

The first smoke deck of ``txpll_logic`` named its library by a path relative to the
project root, and ran from the project root.
ngspice reported that it could not open that path prefixed with the folder of its
own code models, so d_cosim looks up a relative ``simulation`` path under ngspice's
own library folder rather than the working directory. ``txpll.spice.run`` caught the error
line and failed the run, and every measure read zero.

Fix: ``txpll.cosim.logic_block`` writes the library as an absolute path, and
refuses a library that does not exist before ngspice starts.
