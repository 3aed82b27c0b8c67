model_agreement, attempt 3
==========================

Row: ``model_agreement``, the largest difference of the model's and the transistor loop's responses to
a 0.5 ns reference step, as a share of the step, at most 20 % at every corner.

What changed
   The comparison now covers 26 cycles, which hold the model's overshoot peak, and the zero-crossing
   time is held within the same 20 % (design review W-2). The co-simulation wrapper no longer lets an
   unknown into its late-close register (W-5). That unknown had given one cycle of pump and detector
   enable about 110 ns into every transistor run, before the loop closed, so the pump's own enable
   transient fell there. Now the pump and the detector are enabled together at the close, as the logic
   enables them, and the first detector edge after the close moves vctrl by about 1.5 mV at tt
   (3.6 fC on C2 with a phase error of 7 ps), which the loop then takes out over about 15 cycles.

Figures
   tt: 21.39 % (missed), ss: 8.00 %, ff: 9.10 %. Before the wrapper fix, with the 26-cycle
   comparison: tt 9.40 %, ss 5.42 %, ff 7.17 %. The same disturbance shows with the filter of
   9dc64c9 in place of the geared one and with the logic's reset synchroniser bypassed (two runs of
   the tt transistor deck outside signoff, under signoff's ``.spiceinit``), so it comes from the
   enable, not from those changes.

Run
   ``signoff sim signoff/cadfrac.toml loop --corner tt`` (and ss, ff), schematic, on main after the
   merges of the wake gear, the logic's synchroniser and the loop bench's windows.

Next
   Enable the pump a few cycles before the detector in the logic's closing order, so that its enable
   transient is taken out before the first comparison, or trim the enable's charge in the pump; then
   open the judged window only once the closing drift is under 2 ps (W-3).
