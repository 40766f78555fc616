# Rise and fall time of clk_i

At ss_hot the divq bench once printed clk_fall_ps = -626.6. The `meas` statement started both its trigger and its target at a fixed 16 ns. When 16 ns fell inside a falling edge, the target (the 20% crossing) was found on that edge and the trigger (the 80% crossing) on the next one.

The deck now first finds a time when `clk_i` is low (`low_at`) and a time when it is high (`high_at`), and starts the rising and the falling measurement from those times, so both crossings lie on the same edge.
