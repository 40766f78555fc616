# Switch drive and headroom

## Slow detector edges

With the first detector netlist driving the switch gates directly, the static offset at tt was -72 ps and the net charge rose 1.3 times faster than Ip with the offset. The detector's outputs rose in about 250 ps into 14 fF of switch gates and wire, and its reset arrived before they reached the rail. The PMOS switch turns on only when its gate falls below about 0.3 V and the NMOS switch only above about 1.3 V, so slow and partial edges set the charge.

We put one inverter between each detector output and its switch. The detector now sees about 6 fF a pin and each switch a sharp edge from its own inverter. The offset fell to +9 ps with the same detector netlist, and to 6.6 ps at tt with the final one.

## Headroom at 1.25 V

With 2 um PMOS switches, UP fell 2.4% at tt and 6.4% at ss_hot for vctrl at 1.25 V. The switch dropped about 0.5 V at 100 uA, which pushed the UP cascode into triode. 4 um switches brought the worst mismatch to 1.3% at ss_hot. The final 8 um switches on both sides drop 85 mV at tt and 72 mV at ss_hot, and give 0.76% at ss_hot. Equal widths also give equal gate overlap, so the kicks of UP and DN into vctrl cancel when they switch together, and the static offset fell from 10.9 to 6.6 ps at tt against 8 um PMOS with 4 um NMOS.
