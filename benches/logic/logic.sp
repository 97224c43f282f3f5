* ==============================================================================
* logic.sp  Control logic around the channel model, self-checking
* ==============================================================================

* kit models at tt and the kit's standard cells, linked into the run folder
.include header.spice
.include stdcell.spice

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------

vsupply    vdd       0   {vdd}
vground    vss       0   0
vreference reference 0   0.45
rreference reference vref 10k
vpseudo    pseudo    0   0.55
rpseudo    pseudo    vpr 10k
ireference vdd       iref 1u

* ------------------------------------------------------------------------------
* Electrode and overloads
* ------------------------------------------------------------------------------

* Overloads of 200 mV: ovl at 3.966 s and under at 3.981 s for 3 ms, two short
* ones at 3.996 and 3.999 s, and at 4.006 s one whose flag returns at 4.0125 s.
vsignal    signal    vref pwl(0 0
+ 3.966    0  3.96601  0.2  3.969   0.2  3.96901  0
+ 3.981    0  3.98101 -0.2  3.984  -0.2  3.98401  0
+ 3.996    0  3.99601  0.2  3.9963  0.2  3.99631  0
+ 3.999    0  3.99901 -0.2  3.9993 -0.2  3.99931  0
+ 4.006    0  4.00601  0.2  4.008   0.2  4.00801  0
+ 4.0125   0  4.01251  0.2  4.0128  0.2  4.01281  0)
voffset    electrode signal    20m
rspread    electrode interface 200k
rleak      interface in        85meg
cinterface interface in        3100p

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

nchannel vdd vss in vref vpr iref lfp settle ovl under out channel
.model channel channel_model
cload out vss 2p

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

* 100 kHz clock rising every 10 us; reset and range request move between its
* rising edges. The clock is a digital oscillator, because an analog clock
* costs some thirty time points a cycle, and through the bridge its edges pass
* an unknown level that Icarus counts as a second rising edge.
vcontrol clock_control 0 0
aclock   clock_control clock_d oscillator
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
vreset   reset_n 0 pwl(0 0 55u 0 55.005u {vdd})
vrequest request 0 pwl(0 0 1.322005 0 1.32201 {vdd} 2.644005 {vdd} 2.64401 0)

areceiver [reset_n request ovl under] [reset_d request_d ovl_d under_d] receiver
.model receiver adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p

acontrol [clock_d reset_d request_d ovl_d under_d] [range_d settle_d] control
.model control d_cosim simulation="ivlng" sim_args=["control_cosim"]

* Register outputs, then the output buffers that the flow places
aregister [range_d settle_d] [range_q settle_q] register
.model register dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xlfp    lfp_driven    range_q  vdd vss sg13g2_buf_1
xsettle settle_driven settle_q vdd vss sg13g2_buf_1

* routes to the channel's switch gates and from its comparators, estimated
rlfp    lfp_driven    lfp    100
clfp    lfp           vss    50f
rsettle settle_driven settle 100
csettle settle        vss    50f
covl    ovl           vss    50f
cunder  under         vss    50f

.control
pre_osdi channel_model.osdi
save v(vdd) v(out) v(vref) v(lfp) v(settle) v(ovl) v(under)
tran 10u 4.022

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

let supply    = mean(v(vdd))
let deviation = v(out) - v(vref)
let flag      = v(ovl) + v(under)
let level     = 0.5 * supply

* A measure that fails leaves its sentinel, which every window below rejects.
let missing = 1e3
foreach name power_settle power_range power_fall power_output power_flags
+ up_settle up_range up_fall up_output down_settle down_range down_fall down_output
+ ovl_rise ovl_settle ovl_held ovl_clear ovl_fall ovl_output
+ under_rise under_settle under_held under_clear under_fall under_output
+ short_ovl short_under short_settle
+ return_rise return_settle return_first return_again return_clear return_fall return_held
  let m_$name = missing
end

* power-on
meas tran m_power_settle find v(settle) at=1m
meas tran m_power_range  find v(lfp) at=1m
meas tran m_power_fall   when v(settle)=$&level fall=1
meas tran m_power_output find deviation at=1.321
meas tran m_power_flags  max flag from=1.3205 to=1.3215

* range change up at 1.322005 s and down at 2.644005 s
meas tran m_up_settle   when v(settle)=$&level rise=1 from=1.3215 to=2.6435
meas tran m_up_range    when v(lfp)=$&level rise=1 from=1.3215 to=2.6435
meas tran m_up_fall     when v(settle)=$&level fall=1 from=1.3215 to=2.6435
meas tran m_up_output   find deviation at=2.643
meas tran m_down_settle when v(settle)=$&level rise=1 from=2.6435 to=3.9655
meas tran m_down_range  when v(lfp)=$&level fall=1 from=2.6435 to=3.9655
meas tran m_down_fall   when v(settle)=$&level fall=1 from=2.6435 to=3.9655
meas tran m_down_output find deviation at=3.965

* ovl held for 3 ms at 3.966 s
meas tran m_ovl_rise   when v(ovl)=$&level rise=1 from=3.9655 to=3.9805
meas tran m_ovl_settle when v(settle)=$&level rise=1 from=3.9655 to=3.9805
meas tran m_ovl_held   find v(settle) at=3.969
meas tran m_ovl_clear  when flag=$&level fall=last from=3.9655 to=3.9805
meas tran m_ovl_fall   when v(settle)=$&level fall=1 from=3.9655 to=3.9805
let probe = m_ovl_fall + 0.5m
meas tran m_ovl_output find deviation at=$&probe

* under held for 3 ms at 3.981 s
meas tran m_under_rise   when v(under)=$&level rise=1 from=3.9805 to=3.9955
meas tran m_under_settle when v(settle)=$&level rise=1 from=3.9805 to=3.9955
meas tran m_under_held   find v(settle) at=3.984
meas tran m_under_clear  when flag=$&level fall=last from=3.9805 to=3.9955
meas tran m_under_fall   when v(settle)=$&level fall=1 from=3.9805 to=3.9955
let probe = m_under_fall + 0.5m
meas tran m_under_output find deviation at=$&probe

* flags released early at 3.996 and 3.999 s
meas tran m_short_ovl    max v(ovl) from=3.996 to=3.997
meas tran m_short_under  max v(under) from=3.999 to=4.000
meas tran m_short_settle max v(settle) from=3.996 to=4.0055

* a flag that returns during the settle count
meas tran m_return_rise   when flag=$&level rise=1 from=4.0055 to=4.022
meas tran m_return_settle when v(settle)=$&level rise=1 from=4.0055 to=4.022
meas tran m_return_first  when flag=$&level fall=last from=4.0055 to=4.0124
meas tran m_return_again  when flag=$&level rise=1 from=4.0124 to=4.022
meas tran m_return_clear  when flag=$&level fall=last from=4.0055 to=4.022
meas tran m_return_fall   when v(settle)=$&level fall=1 from=4.0055 to=4.022
let probe = m_return_first + 5.1m
meas tran m_return_held   find v(settle) at=$&probe

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------

* Counts at 100 kHz: power-on 132000, range 132000, overload 100, settle 500.
* The synchroniser adds two cycles and the sampling edge up to one more.
let high = 0.9 * supply
let low  = 0.1 * supply

let got_power_settle   = m_power_settle
let min_power_settle   = high
let max_power_settle   = 1.1 * supply
let got_power_range    = m_power_range
let min_power_range    = -low
let max_power_range    = low
let got_power_release  = m_power_fall
let min_power_release  = 1.3200
let max_power_release  = 1.3201
let got_power_output   = m_power_output
let min_power_output   = -50m
let max_power_output   = 50m
let got_power_flags    = m_power_flags
let min_power_flags    = -low
let max_power_flags    = low

let got_up_lead        = m_up_settle - 1.3220075
let min_up_lead        = 15u
let max_up_lead        = 35u
let got_up_order       = m_up_range - m_up_settle
let min_up_order       = 5u
let max_up_order       = 15u
let got_up_hold        = m_up_fall - m_up_range
let min_up_hold        = 1.31999
let max_up_hold        = 1.32001
let got_up_output      = m_up_output
let min_up_output      = -50m
let max_up_output      = 50m

let got_down_lead      = m_down_settle - 2.6440075
let min_down_lead      = 15u
let max_down_lead      = 35u
let got_down_order     = m_down_range - m_down_settle
let min_down_order     = 5u
let max_down_order     = 15u
let got_down_hold      = m_down_fall - m_down_range
let min_down_hold      = 1.31999
let max_down_hold      = 1.32001
let got_down_output    = m_down_output
let min_down_output    = -50m
let max_down_output    = 50m

let got_ovl_flag       = m_ovl_rise - 3.966
let min_ovl_flag       = 0
let max_ovl_flag       = 0.2m
let got_ovl_timer      = m_ovl_settle - m_ovl_rise
let min_ovl_timer      = 0.995m
let max_ovl_timer      = 1.025m
let got_ovl_held       = m_ovl_held
let min_ovl_held       = high
let max_ovl_held       = 1.1 * supply
let got_ovl_release    = m_ovl_fall - m_ovl_clear
let min_ovl_release    = 4.995m
let max_ovl_release    = 5.025m
let got_ovl_output     = m_ovl_output
let min_ovl_output     = -50m
let max_ovl_output     = 50m

let got_under_flag     = m_under_rise - 3.981
let min_under_flag     = 0
let max_under_flag     = 0.2m
let got_under_timer    = m_under_settle - m_under_rise
let min_under_timer    = 0.995m
let max_under_timer    = 1.025m
let got_under_held     = m_under_held
let min_under_held     = high
let max_under_held     = 1.1 * supply
let got_under_release  = m_under_fall - m_under_clear
let min_under_release  = 4.995m
let max_under_release  = 5.025m
let got_under_output   = m_under_output
let min_under_output   = -50m
let max_under_output   = 50m

let got_short_ovl      = m_short_ovl
let min_short_ovl      = high
let max_short_ovl      = 1.1 * supply
let got_short_under    = m_short_under
let min_short_under    = high
let max_short_under    = 1.1 * supply
let got_short_settle   = m_short_settle
let min_short_settle   = -low
let max_short_settle   = low

let got_return_timer   = m_return_settle - m_return_rise
let min_return_timer   = 0.995m
let max_return_timer   = 1.025m
let got_return_gap     = m_return_again - m_return_first
let min_return_gap     = 0.5m
let max_return_gap     = 4.5m
let got_return_held    = m_return_held
let min_return_held    = high
let max_return_held    = 1.1 * supply
let got_return_release = m_return_fall - m_return_clear
let min_return_release = 4.995m
let max_return_release = 5.025m

let checks   = 0
let failures = 0
foreach name power_settle power_range power_release power_output power_flags
+ up_lead up_order up_hold up_output down_lead down_order down_hold down_output
+ ovl_flag ovl_timer ovl_held ovl_release ovl_output
+ under_flag under_timer under_held under_release under_output
+ short_ovl short_under short_settle
+ return_timer return_gap return_held return_release
  let checks = checks + 1
  let got    = got_$name
  if got < min_$name | got > max_$name
    let failures = failures + 1
    echo "failed: $name = $&got"
  end
end
echo "checks = $&checks"
echo "failures = $&failures"
.endc

.end
