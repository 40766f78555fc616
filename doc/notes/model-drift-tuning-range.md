# A temperature ramp that could not fail

## Failure

The ramp case must pass on a pair of end files that the slow path holds and fail on a pair beyond its reach. Without a tuning range it cannot fail. We ran `run_drift_ramp` from `drift_cold.params` to hot ends 128 and 160 MHz lower (0.8 of the span, Ip +5%, R1 +7.6%), with the tuning range's keys taken out of both files (model, at ec6e55a, from a scratch program that calls the library). In both runs vslow reached its 1.5 V rail on the way out, vctrl went on to 1.121 V and 1.454 V, and `lol` never rose. `samdip-model drift` on the same files gives those lock points.

## Cause

Each band's curve is linear between its three points and extended along its end segments, and vctrl is not held within the rails. Whatever drift the slow path leaves, the model's oscillator still reaches 3.2 GHz at some vctrl, and the loop settles there. The real loop has no such reach, since the pump's output and the varactors end a little beyond the control window.

## Fix

Two optional keys, `tuning_min_v` and `tuning_max_v`, give the vctrl range over which the exact engine tunes the oscillator. Beyond it the frequency holds the end's value, so a drift beyond the slow path's rail and this range makes the phase slip and `lol` rise. The calibration and the linear analysis keep the extended curve, and `samdip-model drift` reports whether each drifted lock point lies within the range (`in_range`). Files without the keys run as before, bit for bit. The range also acts in the pull-in, which drives vctrl beyond it in its first cycles: the lock cases on `drift_cold.params` without the slow path's keys take 3.985 µs (3.715 µs on the rising edge alone), and 3.575 µs (3.555 µs) with the range's keys taken out as well, the figures of `typical.params` (`samdip-model lock`, model, at ec6e55a).

The made-up drift files take 0.35 to 1.35 V, and the pair beyond reach moves every band by 160 MHz. In the logic bench (`build/bin/logic-bench` with `--drift-beyond tests/cases/model/drift_cold.params tests/cases/model/drift_hot_beyond.params`, model, at ec6e55a) vslow reaches 1.5 V, vctrl leaves the range, and `lol` rises at 1179.9 µs, at a drift state of about 0.95 on the way out. On the held pair vctrl stays within 0.8444 to 0.8476 V and `lol` never rises.
