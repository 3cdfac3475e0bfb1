# Delay law bows with the starving devices' length

Symptom: with 0.5 um starving devices the local slope at the two longest codes was 0.924 of the
chord to I_fix at ss_cold (0.972 at tt). An added node capacitor made it worse (0.948 to 0.922
with two cells).

Cause: the starving devices' length sets the bow, and a longer NMOS reverses it. The mechanism
was not isolated.

Fix: four cells a branch, no added node capacitor and an NMOS starving length of 0.85 um, which
gives 1.042 at tt and 0.951 at ss_cold. The shape of the law still moves by up to 19 % between
corners (listed for the tester procedure).
