# Model agreement at ss_hot

The clean-clone CI run at 365110a printed `model_error_pct` = 9.76 at ss_hot, with 9.76% on the phase step and 9.74% on the frequency step, against 1.62 at tt and 1.29 at ff_cold. The model and the transistors did not differ by that much. The comparison paired the wrong cycles.

## Cause

The model's step placed its first compared reference edge 1 ns before its own predicted feedback edge, with its oscillator started at phase zero. The settling run placed its edge 1 ns before the feedback edge of its transistor pre-run. The two feedback clocks have their own phases, so the two runs' reference edges fell at different times. At ss_hot the model's edges came 9.34 ns before the transistors' (160.17 ns against 169.51 ns for the first), and `samdip-measure compare`, which paired each transistor cycle with the nearest model cycle within half a period, took the model's next cycle, 0.66 ns away. Row by row the two records agree to a few picoseconds (885.0 against 883.2 ps at the first edge, 591.0 against 597.3 ps eight cycles later), so the largest differences came where the error moves fastest: 94.6 ps at 0.28 us on a 969.9 ps peak, and 20.2 ps in the first cycle of the period step on a 207.5 ps peak. At tt and ff_cold the offsets were 0.51 and 0.41 ns, and the pairing was right.

## Fix

- `samdip-model step --compared T` takes the transistor run's first compared edge and starts the oscillator at the phase that puts a feedback edge 1 ns after it. Both runs then share every reference edge, the release, the switch to single mode and the period step.
- The loop bench passes the settling run's compared edge.
- `samdip-measure compare` now fails when the two records do not start on the same reference edge, within 1 ns, since pairing by time cannot tell a run one cycle out from one in step.

Compared again on the records of the run at 365110a (`samdip-model step` on each corner's characterisation with `--compared`, then `samdip-measure compare`), `model_error_pct` is 1.62 at tt, 4.51 at ss_hot and 1.29 at ff_cold. At ss_hot the phase step gives 1.49% and the frequency step 4.51%. The old model records of tt and ff_cold pass the new check and give the same figures as before, and the old ss_hot record fails it.

## The settled mean at ss_hot

In the run at 365110a the settled mean at ss_hot is +27.9 ps in the settling run and +35.4 ps in the model, so the model follows the sign. The last figures recorded before, in the note on the pump charge in the loop model, were −22.7 and −31.6 ps, at band 4, trim 12 and the high preset. The calibration has since moved ss_hot to band 3, trim 10 and the low preset, and the loop now settles at 0.72 V. The pump bench's static offset at ss_hot runs from −10.1 ps at 0.5 V through +14.1 ps at 0.85 V to +31.5 ps at 1.2 V, so where the loop settles sets the sign. We have not split the settled mean into its parts. The comparison takes each record about its own mean, so the mean does not enter `model_error_pct`.

What is left at ss_hot is the frequency step's residual, −67.6 ps in the transistors against −62.2 ps in the model, 1.5 us after the step.
