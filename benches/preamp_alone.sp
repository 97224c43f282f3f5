* ==============================================================================
* preamp_alone.sp  Preamp transconductance from in to vo1
* ==============================================================================
* Ideal sources around the block only: the output is held at mid-supply and
* the current into its holding source is the transconductance times the input.

.param vref_level = 0.45

vsupply vdd  0    dc {vdd}
vvref   vref 0    dc {vref_level}
vin     in   vref dc 0 ac 1
vhold   vo1  0    dc {vdd / 2}
vlp     vlp  vref dc 0
vlpref  vlp_reference vref dc 0
vlfp    lfp  0    dc 0
* full-band bias current, drawn from the preamp as the bias block does
ibias   ibias 0   dc 1u

* out tied to vref closes the divider, so inn sits at vref.
xpreamp vdd 0 in vref vref vo1 vlp vlp_reference lfp ibias preamp

.control
set num_threads=1
ac lin 1 10 10
let gm_us = 1e6 * abs(i(vhold))
echo "gm_us = $&gm_us"
.endc
.end
