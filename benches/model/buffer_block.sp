* ==============================================================================
* buffer_block.sp  Buffer gain, bandwidth, swing and output resistance
* ==============================================================================

.include header.spice
.include cells.spice

.param lfp                = 0
.param reference_level    = 0.45
.param divider_resistance = 840k
.param load_capacitance   = 2.06p

* ------------------------------------------------------------------------------
* Bias and buffer between ideal sources, loaded as in the channel
* ------------------------------------------------------------------------------
vsupply     vdd   0    dc {vdd}
vreference  vref  0    dc {reference_level}
iref_source vdd   iref dc 1u
vlfp        lfp   0    dc {lfp * vdd}
vsinks      sinks 0    dc {vdd - 0.4}
xbias vdd 0 iref vref lfp sinks ibuffer sinks sinks vset bias

vvo1   vo1 0 dc {reference_level} ac 0
xbuffer vdd 0 vo1 out out ibuffer buffer
* divider of the preamp and the column line with the ADC sampling capacitor
rdivider out vref {divider_resistance} noisy=0
cload    out 0    {load_capacitance}
iprobe   0   out  dc 0 ac 0

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* follower response
alter vvo1 acmag = 1
ac dec 20 10 100meg
wrdata buffer_ac.txt v(out)
alter vvo1 acmag = 0

* output resistance
alter iprobe acmag = 1
ac lin 1 1k 1k
let output_resistance = real(v(out))
echo "result output_resistance $&output_resistance" >> results.txt
alter iprobe acmag = 0

* output swing
dc vvo1 0 $&supply 5m
let output_low = vecmin(v(out))
let output_high = vecmax(v(out))
echo "result output_low $&output_low" >> results.txt
echo "result output_high $&output_high" >> results.txt
.endc
.end
