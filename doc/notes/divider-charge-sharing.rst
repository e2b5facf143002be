Prescaler charge sharing in the TSPC input stage
================================================

In the first cut of ``tspc_prescaler`` the clocked pMOS of each TSPC input stage sat at the supply,
with the logic pMOS between it and the output node. In the first tt run at 4 GHz with N = 16 the
prescaler divided by 3 on every cycle, whatever the mode control said. The node between the clocked
pMOS and the logic pMOS is charged to the supply while the clock is low. When ``an`` fell during the
evaluate phase, its pMOS shared that charge onto ``xa``, which rose to about 0.36 V, partly discharged
``ya`` and pulled ``an`` back high within the same clock phase. The clocked pMOS now sits next to the
output node in all three flops (the usual TSPC order), so the output is isolated while the clock is
high, and the same run divides by 16.
