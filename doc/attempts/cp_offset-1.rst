cp_offset, attempt 1
====================

Row: cp ``offset_ps`` at most 7 ps at every corner (project row, from the plan's budget).

What changed
   Current-steering pump with the replica amplifier trimming the up bias, native input pair, sinks of
   l=2, transmission-gate steering switches of w=1 NMOS and w=2 PMOS (w=4 doubled the edge charge).

Figure
   tt 33 ps, ss 44.9 ps, ff 21.3 ps. Iup and Idn match to 0.41 % at tt, so the offset is the edge charge
   of 1 to 1.6 fC per pulse.

Run
   ``signoff run signoff/cadfrac.toml``, cp bench at tt, ss and ff, schematic.

Next
   A compensating dummy switch on each steering node, clocked in antiphase.
