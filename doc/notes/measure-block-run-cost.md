# Block runs over their CPU budget

The block runs for the model must cost about 4 CPU minutes at one corner, because the lane and model benches each run them at three corners and faults rerun them. The first plan copied the interpolator sweep of bench pi, and that sweep alone took more than 6 CPU minutes at tt (`signoff sim signoff/forcml.toml pi --corner tt`, 157 ns at a 10 ps step, schematic).

The clock path is the cause. Its two slices, eight buffers, four samplers and converters cost about 1.6 CPU s per simulated ns at a 25 ps step, and 2.7 s once the data path is added. A code needs about 1.4 ns after its change before its crossings are within about 1 ps of the settled values (scratch sweep at tt with codes held for five cycles), and a sign change needs about 4 ns (see the note on code settling).

We made four changes.

- Codes 0 to 31 are stepped, and the falling crossings give codes 32 to 63. Both sign lines up invert the slice outputs, and bench pi's full sweep shows codes c and c + 32 within 0.3 ps of half a period apart.
- The maximum step is 25 ps. Against 10 ps it moved the crossings by 0.3 to 0.6 ps, all in one direction.
- Each code is held two cycles and read in the last 1.1 to 1.9 ns before the next change.
- The sampler timing is measured in the same run, in the cycles that the table does not read, so it costs the data path and not a second clock path.

The whole set then took 225 CPU s at tt, 200 of them in the interpolator deck, and 211 and 230 CPU s at ss and ff (see the block runs note for the runs).
