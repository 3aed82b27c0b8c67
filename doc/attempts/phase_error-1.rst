phase_error, attempt 1
======================

Row: ``phase_error``, the peak-to-peak phase error at the PFD over the ten cycles before the step of
the loop bench's transistor run, at channel 12.37 with the calibrated DTC gain, at most 60 ps at every
corner.

What changed
   The co-simulation wrapper no longer lets an unknown into its late-close register (design review
   W-5), so the pump and the detector are enabled together at the close. The pump's enable transient
   then lands on the first detector edge after the close, and the ten cycles before the step hold the
   rest of that excursion.

Figures
   tt 25.55 ps, ss 60.37 ps (missed), ff 32.30 ps. Before the wrapper fix: 5.05, 25.49 and 22.62 ps.

Run
   ``signoff sim signoff/cadfrac.toml loop --corner tt`` (and ss, ff), schematic, on main after the
   merges of the wake gear, the logic's synchroniser and the loop bench's windows.

Next
   As for model_agreement attempt 3: enable the pump before the detector, or trim its enable charge,
   and judge the window only once the closing drift has settled (W-3).
