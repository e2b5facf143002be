Logic, trim windows without TDC_EN
==================================

The first calibrated start raised TDC_TRIM alone for the trim. The PFD's trim toggle runs only
while TDC_EN is high and TDC_RESET low, so no window opened, the trim timed out after 24 cycles,
the repeated trim did the same and CAL_FAIL rose. Against the calibration bench's plant, 35 of its
41 cases ended in CAL_FAIL (0.04 CPU-minutes for the bench).

The sequencer now raises TDC_EN with TDC_TRIM and drops both when the trim ends. All 41 cases then
passed (0.13 CPU-minutes, the longer runs being the ones that now lock). The logic bench's own
behavioural TDC was changed to open trim windows only with TDC_EN high, as the PFD does.
