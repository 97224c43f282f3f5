* ==============================================================================
* fixture.sp  Electrode, supply, drivers and load around the channel
* ==============================================================================

.include cells/channel.spice

* The solver's own conductances stay far under the femtoamperes at vint. The
* operating point needs more Newton iterations than the default 100 in some
* corners, and gmin stepping: source stepping alone failed at ss_cold.
.options abstol=1e-16 gmin=1e-18 itl1=2000 itl2=2000

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
.param lfp              = 0
.param settle           = 0
.param settle_start     = 0
.param electrode_offset = 20m
.param vpr_level        = 0.66
.param tone_amplitude   = 0
.param square_amplitude = 0
.param square_start     = 0
.param square_period    = 200u
.param input_ac         = 0
.param supply_ac        = 0
.param supply_start     = 1
.param settle_stop      = 1
.param settle_again     = 2
.param settle_again_stop = 3
.param lfp_toggle       = 0
.param lfp_toggle_time  = 1
.param overload_amplitude = 0
.param overload_start   = 1
.param overload_length  = 2m
.param vint_hold        = 1

* ------------------------------------------------------------------------------
* Supply shared with the multiplexer and ADC logic
* ------------------------------------------------------------------------------
* supply_start below 1 ramps the supply, the reference, vpr and iref up from that fraction in 10 us.
vsupply  supply_dc 0         dc {supply_start * vdd} ac {supply_ac} pwl(0 {supply_start * vdd} 10u {vdd})
* With no square wave its edges would still cut the time step every 100 us.
vsquare  vdd       supply_dc dc 0 pulse({-square_amplitude} {square_amplitude} {square_start} 1n 1n {square_period / 2 - 1n} {square_amplitude > 0 ? square_period : 1})

* ------------------------------------------------------------------------------
* Reference driver of a sixteen-channel tile
* ------------------------------------------------------------------------------
vreference reference_source 0   dc {supply_start * 0.45} pwl(0 {supply_start * 0.45} 10u 0.45)
rreference reference_source vref 10k noisy=0

* ------------------------------------------------------------------------------
* Electrode
* ------------------------------------------------------------------------------
* An overload adds to the electrode offset for overload_length from overload_start in a transient.
* Its edges take 100 us: with 1 and 10 us runs stopped on a time step too small at its onset.
voffset  electrode_return vref             dc {electrode_offset}
+ pwl(0 {electrode_offset} {overload_start} {electrode_offset} {overload_start + 100u} {electrode_offset + overload_amplitude}
+ {overload_start + overload_length} {electrode_offset + overload_amplitude}
+ {overload_start + overload_length + 100u} {electrode_offset})
vtissue  tone             electrode_return dc 0 ac {input_ac} sin(0 {tone_amplitude} 1k)
rspread  tone             electrode        200k  noisy=0
rlayer   electrode        in               85meg noisy=0
clayer   electrode        in               3100p

* ------------------------------------------------------------------------------
* Control pins through their drivers
* ------------------------------------------------------------------------------
vpr_source     vpr_drive    0 dc {supply_start * vpr_level} pwl(0 {supply_start * vpr_level} 10u {vpr_level})
rpr            vpr_drive    vpr    10k noisy=0
* lfp_toggle of 1 flips the range at lfp_toggle_time in a transient.
vlfp_source    lfp_drive    0 dc {lfp * vdd}
+ pwl(0 {lfp * vdd} {lfp_toggle_time} {lfp * vdd} {lfp_toggle_time + 1n} {abs(lfp - lfp_toggle) * vdd})
rlfp           lfp_drive    lfp    1k  noisy=0
* settle_stop sets when a transient lowers a settle raised by settle_start, and settle_again and
* settle_again_stop raise it once more, as the control logic does around a range change. Edges are 1 ns.
vsettle_source settle_drive 0 dc {max(settle, settle_start) * vdd}
+ pwl(0 {max(settle, settle_start) * vdd} {settle_stop} {max(settle, settle_start) * vdd} {settle_stop + 1n} {settle * vdd}
+ {settle_again} {settle * vdd} {settle_again + 1n} {vdd} {settle_again_stop} {vdd} {settle_again_stop + 1n} {settle * vdd})
rsettle        settle_drive settle 1k  noisy=0
* the bench's own settle level, read by the hold of a small-signal bench
vsettle_level  settle_level 0 dc {settle * vdd}
iref_source    vdd          iref   dc {supply_start * 1u} pwl(0 {supply_start * 1u} 10u 1u)

* ------------------------------------------------------------------------------
* Column line and ADC sampling capacitor
* ------------------------------------------------------------------------------
cload out 0 2p
