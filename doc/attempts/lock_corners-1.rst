lock_corners and phase_error, attempt 1
=======================================

Rows: ``lock_corners`` (locked at every corner) and ``phase_error`` (at most 60 ps p-p at every
corner), both locked rows.

What changed
   The first whole loop on transistors, from preset codes per corner (benches/loop_presets.toml), with
   the ring and divider started two logic cycles before the pump and detector.

Figure
   tt locked, 28.6 ps p-p. ss not locked: 102.5 ps p-p, worst 166.9 ps, from the slow tail of the 1 ns
   step. ff not locked: 441.9 ps p-p, worst 265.9 ps, because G is held at 255.98 of the 335 codes that
   the DTC needs at ff.

Run
   ``signoff run signoff/cadfrac.toml``, loop bench at tt, ss and ff, schematic.

Next
   At ss, a pump trim chosen from the measured Kvco at the lock point; at ff, the wider DTC span trim.
