* ==============================================================================
* servo_block.sp  Servo response in its three modes, supply path and noise
* ==============================================================================

.include header.spice
.include cells.spice

.param lfp             = 0
.param reference_level = 0.45
.param vint_level      = 0.34
.param vlp_level       = 0.34
.param sum_level       = 0.45
.param replica_level   = 0.45
.param vpr_level       = 0.66
.param out_offset      = 0

* ------------------------------------------------------------------------------
* Bias and servo between ideal sources
* ------------------------------------------------------------------------------
vsupply     vdd    0    dc {vdd} ac 0
vreference  vref   0    dc {reference_level}
iref_source vdd    iref dc 1u
vlfp        lfp    0    dc {lfp * vdd}
vsettle     settle 0    dc 0
vovl        ovl    0    dc 0
vvpr        vpr    0    dc {vpr_level}
vsinks      sinks  0    dc {vdd - 0.4}
xbias vdd 0 iref vref lfp sinks sinks iservo sinks vset bias

vout out vref dc {out_offset} ac 1
xservo vdd 0 out vref vpr vset settle ovl vint sum vlp iservo replica servo

* ------------------------------------------------------------------------------
* State nodes held through 1e22 H
* ------------------------------------------------------------------------------
* The stacks' small-signal resistance turns on millivolts across them, so out,
* vref and the state nodes all take the levels of the channel benches.
* The state nodes rest on femtoampere currents and have no operating point of
* their own. Each is held at the level that the channel benches hold it at
* through 1e22 H, a short at DC and over 6e13 Ohm at the lowest swept
* frequency, 1e-9 Hz, where the pseudo-resistor stacks stay under 1e13 Ohm.
vhold_vint    hold_vint    0 dc {vint_level}
lhold_vint    hold_vint    vint    1e22
vhold_vlp     hold_vlp     0 dc {vlp_level}
lhold_vlp     hold_vlp     vlp     1e22
vhold_sum     hold_sum     0 dc {sum_level}
lhold_sum     hold_sum     sum     1e22
vhold_replica hold_replica 0 dc {replica_level}
lhold_replica hold_replica replica 1e22

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal mode, ovl hold, and settle in both ranges
ac dec 10 1e-9 1k
wrdata servo_normal.txt v(vlp)
alter vovl dc = $&supply
ac dec 10 1e-9 1k
wrdata servo_hold.txt v(vlp)
alter vovl dc = 0
alter vsettle dc = $&supply
ac dec 10 1e-9 1k
wrdata servo_settle_full.txt v(vlp)
alter vlfp dc = $&supply
ac dec 10 1e-9 1k
wrdata servo_settle_lfp.txt v(vlp)
alter vlfp dc = 0
alter vsettle dc = 0

* supply to vlp, normal mode
alter vout acmag = 0
alter vsupply acmag = 1
ac lin 1 1k 1k
let supply_real = real(v(vlp))
let supply_imag = imag(v(vlp))
echo "result supply_real $&supply_real" >> results.txt
echo "result supply_imag $&supply_imag" >> results.txt
alter vsupply acmag = 0

* output noise at vlp, normal mode
noise v(vlp) vout dec 20 1 10k
setplot previous
wrdata servo_noise.txt onoise_spectrum
.endc
.end
