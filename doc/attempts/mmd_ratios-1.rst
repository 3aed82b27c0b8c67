mmd_ratios at ss, attempt 1
===========================

Row: mmd ``ratio_errors`` equal to 0 at every corner (project row).

What changed
   Four TSPC 2/3 cells with the word register clocked by the end-of-cycle pulse through four gates,
   bench clocked through the real divbuf at 1.25 GHz with word changes swept across the division.

Figure
   tt 0 and ff 0 errors in 106 divisions; ss 10 errors, all at 1.25 GHz where the word changes 310 ps
   after the fb edge, because the register samples more than 300 ps after the fb pin edge at ss.

Run
   ``signoff run signoff/cadfrac.toml``, mmd bench at tt, ss and ff, schematic.

Next
   Sample the word on the same clock edge that makes fb, or shorten the register's clock path.
