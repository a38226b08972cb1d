Lock bench stopped on repeated time points
==========================================

In the whole sign-off run on a fresh clone, the lock bench at tt finished every simulation and
then stopped with "time must be strictly increasing". The settling run's waveform held three
time points written twice, where an XSPICE event landed on an analog time point, and the edge
finder refuses a time axis that does not increase. An earlier run had no such repeat by chance.

Fix
---

The lock bench reads every waveform through ``txpll.lock.read_waves``, which keeps the last row
of a repeated time (the values after the event) and fails if time runs backwards. The analysis
of that run's saved waveforms then gave settled 1, no miscount and no wrong correction at tt.
