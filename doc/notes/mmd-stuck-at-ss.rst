Divider stuck in the whole transistor loop at ss
================================================

The lock bench at ss (run outside CI on the final cells, schematic) failed in its ten-cycle
whole-transistor run. The ring ran (226 converter edges in 226 ns), but the divided clock gave a
single edge at 0.83 ns and then stayed put, so the analysis found one divided edge nearest to
every reference edge and stopped. The open-loop count in the same deck had passed.

Cause
-----

Not settled yet. The divider has no reset, and the div bench starts it from a stored state
(.ic on every storage node), so it never sees a start from the operating point. The likely
cause is a power-up state of the four 2/3 cells and the retiming flop that the chain does not
leave at ss.

Fix
---

Open. The divider needs a state it always leaves, or a reset, and the div bench must also count
from the operating point at every corner. The lock_every_corner rows stay pending.
