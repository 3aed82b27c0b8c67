window, attempt 1
=================

Row: pfd ``window_ps`` between 120 and 180 ps at every corner (project row).

What changed
   The window delay is two kit buf_1 cells feeding two NAND arbiters that compare each edge with the
   other one delayed; the decision flops are clocked from reset_b so that the arbiters settle. Other
   delays were tried on the way (kit dlygate cells, which stop ngspice at ss, res_high_po and
   res_xhigh_po RC stages, MIM loads); every one followed the process corner by +25 % and -21 %.

Figure
   tt 146.5 and 144.5 ps, ss 188.5 and 187.5 ps, ff 114.5 and 115.5 ps (ref first, fb first).

Run
   ``signoff run signoff/cadfrac.toml``, pfd bench at tt, ss and ff, schematic.

Analysis
   The spread of the kit's delays between ss and ff is 1.64 times, while 120 to 180 ps allows 1.5
   times, so no delay of this kind can be centred to pass both corners. The next attempt is a starved
   delay biased from the constant-gm generator.
