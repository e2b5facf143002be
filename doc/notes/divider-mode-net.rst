Mode control shorted to the counter masters
===========================================

In the first cut of ``static_counter`` the internal stack nets of the AOI33 that makes ``mcb`` were
named ``mb1`` and ``mb2``, the names of the master outputs of flops 1 and 2, so the gate was wired
into the flops. In the first tt run at 4 GHz with N = 16 ``mcb`` sat between 0.49 V and 0.58 V and the
counter stalled. The stack nets were renamed (``ona1``, ``ona2``, ``onb1``, ``onb2``, ``op1``), and the
same run then counts 16 with ``mcb`` swinging rail to rail.
