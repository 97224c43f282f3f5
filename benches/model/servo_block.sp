* ==============================================================================
* servo_block.sp  Servo response in its three modes, supply path and noise
* ==============================================================================

.include header.spice
.include cells.spice

* The channel benches' options, so that the solver's own conductances stay far
* under the leakage at vint.
.options abstol=1e-16 gmin=1e-18

.param lfp              = 0
.param vint_level       = 0.9
.param out_settle       = 0
.param reference_settle = 0.45
.param out_offset       = 0
.param reference_level  = 0.45
.param gate_level       = -0.1
.param gate_current     = 0
.param gate_conductance = 0
.param gate_capacitance = 0
.param vpr_level        = 0.66

* ------------------------------------------------------------------------------
* Bias and servo between ideal sources
* ------------------------------------------------------------------------------
* out and vref take the channel's levels of each mode, since the stack's
* small-signal resistance turns on millivolts across it.
vsupply     vdd    0    dc {vdd} ac 0
vreference  vref   0    dc {reference_level}
iref_source vdd    iref dc 1u
vlfp        lfp    0    dc {lfp * vdd}
vsettle     settle 0    dc 0
vovl        ovl    0    dc 0
vvpr        vpr    0    dc {vpr_level}
vsinks      sinks  0    dc {vdd - 0.4}
xbias vdd 0 iref vref lfp sinks sinks iservo sinks vset bias

vout  out vref dc {out_offset} ac 1
xservo vdd 0 out vref vpr settle ovl lfp vint vlp iservo servo

* ------------------------------------------------------------------------------
* Injection gate of the preamp, linearised at the channel's balance
* ------------------------------------------------------------------------------
* Its tunnelling conductance loads R_lp and lowers the follower's DC gain to
* vlp. The preamp itself on vlp left the hold and settle operating points
* unsolved, so the gate's current, conductance and capacitance stand in for it.
ggate vlp vref vlp vref {gate_conductance}
cgate vlp vref {gate_capacitance}
igate vlp vref dc {gate_current - gate_conductance * gate_level}

* ------------------------------------------------------------------------------
* vint held at the channel's settle level through 1e22 H
* ------------------------------------------------------------------------------
* The hold is a short at DC and over 6e16 Ohm at the lowest swept frequency,
* 1e-6 Hz, where C_int alone is 1e15 Ohm. Below about 1e-7 Hz the hold and
* C_int resonate, so the sweeps start above that.
vhold_vint hold_vint 0    dc {vint_level}
lhold_vint hold_vint vint 1e22

.csparam supply           = {vdd}
.csparam out_settle       = {out_settle}
.csparam reference_settle = {reference_settle}
.csparam out_offset       = {out_offset}
.csparam reference_level  = {reference_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Normal, hold and settle
* ------------------------------------------------------------------------------
ac dec 10 1e-6 1e5
wrdata servo_normal.txt v(vint) v(vlp)
alter vovl dc = $&supply
ac dec 10 1e-6 1e5
wrdata servo_hold.txt v(vint) v(vlp)
alter vovl dc = 0

alter vsettle dc = $&supply
alter vout dc = $&out_settle
alter vreference dc = $&reference_settle
ac dec 10 1e-6 1e5
wrdata servo_settle.txt v(vint) v(vlp)
alter vsettle dc = 0
alter vout dc = $&out_offset
alter vreference dc = $&reference_level

* ------------------------------------------------------------------------------
* Supply to vlp and output noise at vlp, normal mode
* ------------------------------------------------------------------------------
alter vout acmag = 0
alter vsupply acmag = 1
ac lin 1 1k 1k
let supply_real = real(v(vlp))
let supply_imag = imag(v(vlp))
echo "result supply_real $&supply_real" >> results.txt
echo "result supply_imag $&supply_imag" >> results.txt
alter vsupply acmag = 0

noise v(vlp) vout dec 20 1 10k
setplot previous
wrdata servo_noise.txt onoise_spectrum
.endc
.end
