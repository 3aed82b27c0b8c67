* cadfrac DTC testbench: span trims at codes 0 and 255, then every code at the widest and the calibrated trim

* For a run by hand from benches/ (signoff supplies models and blocks itself)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/refbuf.spice
.include ../spice/dtc.spice
.param vdd=1.8

* run plan, set again by the control section
* scan = 1: codes 0 and 255 in turn, span trim n / 6 in cycle n (the last pair of each trim is measured)
* scan = 0: code n mod 256 at span trim `trim`
.param scan=1 trim=0
.param period=20n first=1u late=0.3n

* A tight truncation error keeps the edge times within 0.5 ps of a 5 ps step at about a tenth of the run time.
.option trtol=1 reltol=3e-4

* supplies, the DTC on its own for its power
vsupply vdd vss {vdd}
vdtc vdd_dtc vss {vdd}
vground vss 0 0

* reference, 50 MHz
* ref_clk is ref_in inverted, so the measured edge of cycle n (ref_clk rising, at first + n x period) follows
* a falling ref_in. The 49 edges before it let the DTC's bias string settle (some 200 ns).
vref ref_src vss pulse(0 {vdd} 10n 100p 100p 9.9n {period})
rref ref_src ref_in 50
xref ref_in ref_clk vdd vss refbuf

* logic clock, inverted reference
xclock ref_clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__inv_2
cw_clock clk_logic vss 5f

* code and span words
* Every bit changes 0.3 ns after ref_clk falls, where the logic's flip-flops would change it.
.param hold1={scan ? 1 : 2} hold2={scan ? 1 : 4} hold3={scan ? 1 : 8} hold4={scan ? 1 : 16}
.param hold5={scan ? 1 : 32} hold6={scan ? 1 : 64} hold7={scan ? 1 : 128}
.param trim0={trim - 2 * floor(trim / 2)} trim1={floor(trim / 2) - 2 * floor(trim / 4)} trim2={floor(trim / 4)}
vcode0 code0_src vss pulse(0 {vdd} {first + 0.5 * period + late} 100p 100p {period - 0.1n} {2 * period})
vcode1 code1_src vss pulse(0 {vdd} {first + (hold1 - 0.5) * period + late} 100p 100p {hold1 * period - 0.1n} {2 * hold1 * period})
vcode2 code2_src vss pulse(0 {vdd} {first + (hold2 - 0.5) * period + late} 100p 100p {hold2 * period - 0.1n} {2 * hold2 * period})
vcode3 code3_src vss pulse(0 {vdd} {first + (hold3 - 0.5) * period + late} 100p 100p {hold3 * period - 0.1n} {2 * hold3 * period})
vcode4 code4_src vss pulse(0 {vdd} {first + (hold4 - 0.5) * period + late} 100p 100p {hold4 * period - 0.1n} {2 * hold4 * period})
vcode5 code5_src vss pulse(0 {vdd} {first + (hold5 - 0.5) * period + late} 100p 100p {hold5 * period - 0.1n} {2 * hold5 * period})
vcode6 code6_src vss pulse(0 {vdd} {first + (hold6 - 0.5) * period + late} 100p 100p {hold6 * period - 0.1n} {2 * hold6 * period})
vcode7 code7_src vss pulse(0 {vdd} {first + (hold7 - 0.5) * period + late} 100p 100p {hold7 * period - 0.1n} {2 * hold7 * period})
vspan0 span0_src vss pulse({scan ? 0 : vdd * trim0} {scan ? vdd : vdd * trim0} {first + 5.5 * period + late} 100p 100p {6 * period - 0.1n} {12 * period})
vspan1 span1_src vss pulse({scan ? 0 : vdd * trim1} {scan ? vdd : vdd * trim1} {first + 11.5 * period + late} 100p 100p {12 * period - 0.1n} {24 * period})
vspan2 span2_src vss pulse({scan ? 0 : vdd * trim2} {scan ? vdd : vdd * trim2} {first + 23.5 * period + late} 100p 100p {24 * period - 0.1n} {48 * period})
xb0 code0_src vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xb1 code1_src vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb2 code2_src vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb3 code3_src vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xb4 code4_src vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xb5 code5_src vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xb6 code6_src vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xb7 code7_src vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
xs0 span0_src vss vss vdd vdd span0 sky130_fd_sc_hd__buf_2
xs1 span1_src vss vss vdd vdd span1 sky130_fd_sc_hd__buf_2
xs2 span2_src vss vss vdd vdd span2 sky130_fd_sc_hd__buf_2

* DTC and the PFD's reference flip-flop
xdut ref_clk code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 dtc_out vdd_dtc vss dtc
xpfd dtc_out vdd vdd vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_out dtc_out vss 3f

.save v(vdd) v(ref_clk) v(dtc_out) i(vdtc) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(span0) v(span1) v(span2)
.control
set wr_singlescale
set wr_vecnames

* span trims, codes 0 and 255
tran 1n 1950n
let half = v(vdd)[0] / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
let span = (v(span0) gt half) + 2 * (v(span1) gt half) + 4 * (v(span2) gt half)
let supply = v(vdd)
let dtc_current = -i(vdtc)
wrdata dtc_scan.txt v(ref_clk) v(dtc_out) dtc_current supply code span

* calibration: the first trim, widest first, whose G = 1.667 ns / LSB lies in 200 to 255
* With none, the sweep runs at the trim nearest the window and the post fails the run.
let picked = -1
let nearest = 0
let miss = 1e9
let trim = 0
while trim < 8
  let start = 1u + (6 * trim + 4) * 20n - 2n
  meas tran in_zero when v(ref_clk)=$&half rise=1 td=$&start
  meas tran out_zero when v(dtc_out)=$&half rise=1 td=$&start
  let start = start + 20n
  meas tran in_full when v(ref_clk)=$&half rise=1 td=$&start
  meas tran out_full when v(dtc_out)=$&half rise=1 td=$&start
  let gain = 1.667n * 255 / ((out_full - in_full) - (out_zero - in_zero))
  if picked < 0
    if gain >= 200
      if gain <= 255
        let picked = trim
      end
    end
  end
  let off = abs(gain - 227.5)
  if off < miss
    let miss = off
    let nearest = trim
  end
  let trim = trim + 1
end
if picked < 0
  let picked = nearest
end
set calibrated = "$&picked"

* every code, widest trim
alterparam scan=0
alterparam trim=0
reset
tran 1n 6110n
let half = v(vdd)[0] / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
let span = (v(span0) gt half) + 2 * (v(span1) gt half) + 4 * (v(span2) gt half)
let supply = v(vdd)
let dtc_current = -i(vdtc)
wrdata dtc_widest.txt v(ref_clk) v(dtc_out) dtc_current supply code span

* every code, calibrated trim
alterparam trim = $calibrated
reset
tran 1n 6110n
let half = v(vdd)[0] / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
let span = (v(span0) gt half) + 2 * (v(span1) gt half) + 4 * (v(span2) gt half)
let supply = v(vdd)
let dtc_current = -i(vdtc)
wrdata dtc_picked.txt v(ref_clk) v(dtc_out) dtc_current supply code span
.endc
.end
