Drift cell mismatch
===================

A drift cell's gate capacitors are written as one instance a group with ``m`` and the kit's
``mult`` both set to the group size (16, 4, 5 and 7 devices). ngspice's ``m`` copies the device,
but the kit draws a subcircuit's mismatch once per instance and scales it by the square root of
``mult``. With ``m`` alone, all sixteen devices take one full-size draw, so the group's sigma comes
out four times too large. With ``mult`` as well, the single draw shrinks by four, which gives the
group the same sigma as sixteen independent devices.

We checked this once on a group of sixteen 0.42 by 0.15 um devices (the drift cell's device in
its first cut, with the same mismatch model as today's 0.56 um device), written three ways side
by side in one deck: sixteen separate instances, ``m=16 mult=16``, and ``m=16`` alone, with one
lone device for scale. The run used the kit's tt mismatch models, seeds 1
to 20, and a 1 GHz small-signal analysis of the gate current. The switched capacitance is the
difference between the drive node at 0 V and at 1.8 V with the gate at 1.55 V. Because a gate
capacitor in either state hardly depends on Vth, we also read the capacitance near threshold
(gate at 0.55 V, drive at 0 V), where Vth mismatch shows clearly.

+--------------------+------------------+------------------+------------------------------+
| Form               | Switched C (fF)  | Sigma of         | Sigma of C near threshold    |
|                    |                  | switched C       |                              |
+====================+==================+==================+==============================+
| 16 instances       | 5.193            | 0.177%           | 1.82%                        |
+--------------------+------------------+------------------+------------------------------+
| m=16 mult=16       | 5.198            | 0.146%           | 1.62%                        |
+--------------------+------------------+------------------+------------------------------+
| m=16 alone         | 5.181            | 0.724%           | 6.61%                        |
+--------------------+------------------+------------------+------------------------------+
| one device         | 0.324            | 0.545%           | 5.54%                        |
+--------------------+------------------+------------------+------------------------------+

Sixteen independent devices should show a quarter of one device's relative sigma (0.14% and
1.39%). The separate instances and ``m`` with ``mult`` both agree with that within the spread of
20 samples. ``m`` alone gives the sigma of a single device, four times too large, as the design
review expected. The drift cell therefore keeps ``m`` and ``mult`` together, and any new array
cell must do the same.

The sigmas in the first column are tiny because the kit models only Vth mismatch for these
devices. They say nothing about the real matching of a gate capacitor, which is set by gate area
and oxide variation that the kit leaves out.
