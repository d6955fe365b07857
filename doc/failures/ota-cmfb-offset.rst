Output common mode below vcm
============================

The first ota_step with warm-up cycles gave cm_error_mv = -45 at tt. The output
common mode of a switched-capacitor CMFB sits at vcm + (ctrl - cmref), and the
waveforms of a longer run of the same deck showed the current balance holding
ctrl 39 mV below cmref.

cmref came from a diode-connected sink unit at about 0.7 V of drain voltage,
while the sinks run at 0.3 V, and the two bias chains used half-width devices to
save current. The half-width PMOS mirror carried 13 % more than half a unit. A
cascoded sink replica made of the same half-width devices made it worse
(cm_error_mv = -56 at tt, -68 at ss_cold).

cmref now comes from a full sink unit under a full cascode unit, both at 5 uA,
so the replica runs at the drain voltage of the sinks. The PMOS cascode chain,
whose accuracy does not matter, is a two-unit stack at 2.5 uA. A scratch
operating-point deck now finds ctrl within 2.4 mV of cmref at all three corners,
and ota_step gives
cm_error_mv = -1.6 at tt, -3.1 at ss_cold and -0.5 at ff_hot.
