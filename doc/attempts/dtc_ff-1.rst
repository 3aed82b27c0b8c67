dtc_range, dtc_lsb and dtc_inl at ff, attempt 1
===============================================

Rows: ``dtc_range`` (locked, at least 1.67 ns) and the project rows ``dtc_lsb`` and ``dtc_inl``, at ff.

What changed
   Starve current from a res_high_po string into cascoded legs of 23 uA units, 6 always on plus 1, 2
   and 4 switched by span; bank of 255 unit MIMs with plates reset to vdd; parking path.

Figure
   ff widest span 1.23 ns (range_ns 1.2306), so no trim puts G between 200 and 255 (G 346 at the
   widest trim for 600 MHz); the post exits without lsb_ps and inl_ps. tt and ss meet all three rows
   (range 2.27 and 3.80 ns, LSB 7.46 and 7.77 ps, INL 1.85 and 3.47 ps).

Run
   ``signoff run signoff/cadfrac.toml``, dtc bench at tt, ss and ff, schematic.

Next
   A 4-bit span (4 fixed legs plus 1, 2, 4 and 8) after shortening the zero-code delay, so that the
   widest ss span still fits in half a reference period.
