Lock bench stalls at ff in the band search
==========================================

At ff the lock bench's first deck (the transistor top level open loop, which searches the band
for 1.0 GHz and sweeps the fine code) spends about 8 minutes on each operating point. Every
search trial changes the band with ``alterparam`` and ``reset``, and at ff ngspice's dynamic
gmin stepping fails on this 16000-equation circuit, so each point falls back to true gmin
stepping, which completes. Four trials took 32 minutes (lock bench, ff, schematic, run made
outside CI), so the bench can't finish within its time limit at ff, and the three
lock_every_corner rows stay pending.

The osc bench does not meet this, because it computes one operating point a deck and steps the
band lines by PWL sources inside one transient.

Fix
---

The search now takes one operating point and steps the band lines within a transient (see the
note on the band search inside one transient). In the fresh-clone CI run on commit 98f3979
(lock bench, ff, schematic) the ring deck needed true gmin stepping once and finished its
search in 14 minutes. The closed deck then failed at ff in another way (see the note on the
closed deck's operating point at ff).
