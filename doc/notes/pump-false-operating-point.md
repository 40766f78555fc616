# False operating points of the reference resistor

## Failure

Operating points of the pump came out wrong in about one case in a hundred: Ip of 0, 280 or 400 uA instead of 100 uA, or a supply current of 10 to 90 mA. The taps of the reference resistor then sat at voltages such as +36 V and -94 V. The failures moved with trim code, corner and the rest of the netlist, and at first hit about a third of the trim codes at ss_hot and ff_cold. With ideal resistors in place of the kit's, every case converged.

## Cause

The kit's `res_xhigh_po` scales its body resistance by 1.123 - 0.123 sqrt(1 + (1.3 V Efac)^2), with Efac about 1/length. Some tens of volts across a segment make the resistance negative, and a chain of segments fed by a current source then has further solutions far outside the rails. ngspice's dynamic gmin stepping lands on them whenever its first Newton attempt fails. The fine ladder, fed from VDD through a switch, never did.

## Fix

- The reference resistor is 4 um wide, which moves the negative region about four times further out. R1 has the same width, so the two still track.
- Each tap carries an off PMOS to VDD, and the cell gives `.nodeset` values for the taps, the sense node, the PMOS gate and the reference drain.
- The pump benches start from power-up transients (`uic`) and never rely on an operating point.

With these, 576 operating points per corner (16 codes, three vctrl levels, four switch states, with samdip_bias) converged at tt, ss_hot, ff_cold and four mismatch samples. The guards make the false solutions rare, not impossible. A deck that takes an operating point of the whole synthesizer should check the pump's current or `tap0` (0.2 to 1.0 V), or start from a power-up transient.
