# Row driver slope 30 % above its DC figure

Symptom: the first row driver ramped at about 0.7 V/ns where the DC current predicted 0.53 V/ns.

Cause: the current source's drain swings at every edge and kicked its gate down by about 75 mV.
The first 40 um switch also could not pass 2 mA with the source node at 0.75 to 0.87 V, which
left the source near triode.

Fix: a 5.4 pF cap_cmim on the source's gate, the source shortened to l = 0.7 um and the switch
widened to 120 um. The kick is now 38 mV at tt and the source stays saturated to mid-swing at
ss_cold. Moving the switch above the source was tried and dropped, because the channel then
forms from cut-off and kicks the gate up by 77 mV, halving the slope.
