# Preset settling and power-up

## Slow preset

With the preset switch on vctrl alone, C1 charged through R1 and the ladder's Thevenin resistance, and the first transmission gates used regular PMOS devices that barely conduct at mid-rail at ss_hot. From 1.25 V, vctrl was still 65 mV off the mid level 2 us after preset rose at tt.

We added a second switch from the level to the R1-C1 node and made the gates 4 um NMOS with 8 um low-Vt PMOS. C1 now charges from the ladder's 9k directly, with a time constant of 0.28 to 0.37 us over the corners. A larger ladder current would shorten it further and was left at 50 uA for the budget.

## C1 lost charge in a slow power-up

In the pump bench, a 100 ns supply ramp with the filter preset to 0.85 V left vctrl at 0.794 V when the measurement began. While VDD was below vctrl, the low-Vt PMOS preset switches saw a source above their gate and conducted. This does not matter on the chip, where vctrl starts from 0 V, but it moved the bench away from 0.85 V. The bench now steps the supply up in 1 ns, and vctrl starts the search at 0.843 to 0.848 V.
