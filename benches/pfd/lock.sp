* samdip_pfd in lock, dual switched at four phases
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fb_source 0 pulse(0 {vdd} {2n + @OFFSET@} 50p 50p 4.95n 10n)
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 13n 0 13.05n {vdd})
Renable enable_source pump_en 100
* dual falls on a rising edge, rises just after a falling edge and falls
* just before one, rises on a rising edge and falls 0.4 ns after one
Vdual dual_source 0 pwl(0 0 1n {vdd} 51.98n {vdd} 52.03n 0 77.1n 0 77.15n {vdd} 96.93n {vdd} 96.98n 0
+ 112n 0 112.05n {vdd} 142.4n {vdd} 142.45n 0)
Rdual dual_source dual 100

* DETECTOR AND PUMP SWITCH LOADS
X1 vdd 0 ref fb dual pump_en up upb dn dnb far samdip_pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cfar far 0 5f

.options method=trap
.tran 2p @STOP@ 0 5p

.control
set num_threads=1
run
let half = @VDD@ / 2
let stop = @STOP@

* EDGE COUNTS
let n = length(time)
let start = time[0,n-2]
let up_high = v(up) gt half
let dn_high = v(dn) gt half
let up_rises = (up_high[1,n-1] - up_high[0,n-2]) gt 0
let dn_rises = (dn_high[1,n-1] - dn_high[0,n-2]) gt 0

* WINDOWS
* One 5 ns window around each reference edge from 22 ns on, once both
* detectors run. A rising window needs one full pulse on up and dn. A falling
* window needs one when dual was high at the rising edge before it and none
* otherwise, and either when dual moved within 0.2 ns of that edge.
let glitches = 0
let reset_min = 1
let windows = 0
let edge = 22n
let kind = 0
while edge lt stop - 3.5n
  let low = edge - 1.5n
  let high = edge + 3.5n
  let inside = (start ge low) and (start lt high)
  let up_count = floor(mean(up_rises * inside) * length(inside) + 0.5)
  let dn_count = floor(mean(dn_rises * inside) * length(inside) + 0.5)
  let expected = 1
  if kind eq 1
    let before = edge - 5.2n
    let after = edge - 4.8n
    meas tran dual_before find v(dual) at=$&before
    meas tran dual_after find v(dual) at=$&after
    let expected = dual_after gt half
    if (dual_before gt half) ne (dual_after gt half)
      let expected = up_count ge 1
    end
  end
  let glitches = glitches + abs(up_count - expected) + abs(dn_count - expected)
  if (expected eq 1) and (up_count eq 1) and (dn_count eq 1)
    meas tran up_on when v(up)=$&half rise=1 td=$&low
    meas tran up_off when v(up)=$&half fall=1 td=$&low
    meas tran dn_on when v(dn)=$&half rise=1 td=$&low
    meas tran dn_off when v(dn)=$&half fall=1 td=$&low
    let up_width = up_off - up_on
    let dn_width = dn_off - dn_on
    let overlap = (up_off + dn_off - abs(up_off - dn_off)) / 2 - (up_on + dn_on + abs(up_on - dn_on)) / 2
    let reset_min = (reset_min + overlap - abs(reset_min - overlap)) / 2
    if windows lt 2
      if kind eq 0
        let up_rise_nominal = up_width
        let dn_rise_nominal = dn_width
      else
        let up_fall_nominal = up_width
        let dn_fall_nominal = dn_width
      end
    end
    if kind eq 0
      let up_ratio = up_width / up_rise_nominal
      let dn_ratio = dn_width / dn_rise_nominal
    else
      let up_ratio = up_width / up_fall_nominal
      let dn_ratio = dn_width / dn_fall_nominal
    end
    let glitches = glitches + ((up_ratio lt 0.75) or (up_ratio gt 1.5)) + ((dn_ratio lt 0.75) or (dn_ratio gt 1.5))
  end
  echo "pfd_window $&edge kind $&kind up $&up_count dn $&dn_count expected $&expected"
  let windows = windows + 1
  let edge = edge + 5n
  let kind = 1 - kind
end

* FAR AT THE STATIC OFFSET
meas tran far_max max v(far) from=30n to=$&stop
let far_lock = far_max gt half

let reset_ps = reset_min * 1e12
echo "pfd_result reset_ps $&reset_ps"
echo "pfd_result far_lock $&far_lock"
echo "pfd_result dual_switch_glitch $&glitches"
echo "pfd_result windows $&windows"
.endc
.end
