# Overload detector kick into von

The first comparators of the overload detector had their lvt input pairs in n-wells tied to the common source, and the high comparator had its mirror diode on the `vop` side. With `vop` stepped to vdd, the pair's tail then followed `vop`, because the `vop`-side device set the tail voltage while the `von`-side device sat in triode with its channel formed. The rising tail pulled `von_shift` up through that channel and through the well, and the follower passed the charge to `von` through its gate capacitance. A scratch transient at tt_1v80_27, with `von` held by a source and the charge into it integrated, gave 170 fF per volt of the step after 5 us and still 31 fF after 50 us, against a budget of a few fF.

The wells are now tied to vdd, and both comparators have their mirror diode on the `von` side. The `von`-side device then either sets the tail voltage in saturation or is off, so the tail never follows `vop` and a shock couples only into the `vop` side. Tying the wells alone brought the 5 us figure to 9 fF but left 26 fF after 50 us. With both changes the scratch transient gave under 1 fF for the shocks and 3.4 fF, gone within 50 us, for a 50 mV step. The detector bench now prints `von_kick_ff`, the charge into `von` over the 50 us of each shock per volt of the shock. It gives at most 1.4 fF at all three corners and over ten mismatch samples each.

A single follower of 8/20 presented 4.9 fF to `von` at low frequency, mostly gate-drain overlap. Two 4/20 devices in series keep the area and so the offset, and the bench's `von_load_ff` (100 Hz) reads 3.46 fF at tt_1v80_27, 3.86 fF at ss_1v62_m20 and 3.41 fF at ff_1v98_85.
