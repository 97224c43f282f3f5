* ==============================================================================
* preamp_block.sp  Preamp gain, divider, band capacitance, supply path and noise
* ==============================================================================

.include header.spice
.include cells.spice

.param lfp              = 0
.param reference_level  = 0.45
.param electrode_offset = 20m

* ------------------------------------------------------------------------------
* Bias and preamp between ideal sources
* ------------------------------------------------------------------------------
* The other bias outputs sink into a level near a PMOS diode's. vo1 is held at
* the reference through 1 nH for the small-signal runs, and through 1e22 H,
* open in band, for the noise run. The input is fed through the electrode,
* whose 85 MOhm turns the input pair's gate current into an offset.
vsupply     vdd      0    dc {vdd} ac 0
vreference  vref     0    dc {reference_level} ac 0
iref_source vdd      iref dc 1u
vlfp        lfp      0    dc {lfp * vdd}
vsinks      sinks    0    dc {vdd - 0.4}
xbias vdd 0 iref vref lfp ipreamp sinks sinks sinks vset bias

vin    tissue    vref      dc {electrode_offset} ac 0
rspread tissue   electrode 200k  noisy=0
rlayer  electrode in       85meg noisy=0
clayer  electrode in       3100p
vout   out      vref dc 0 ac 0
vhold  vo1_hold 0    dc {reference_level} ac 0
lhold  vo1_hold vo1  1n
vlp    vlp      vref dc 0 ac 0
xpreamp vdd 0 in vref out vo1 vlp vref lfp ipreamp preamp

.csparam supply = {vdd}
.csparam vlp_bottom = {-reference_level}
.csparam vlp_top = {vdd - reference_level}
.csparam electrode_offset = {electrode_offset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Two balances, each with no current into vo1
* ------------------------------------------------------------------------------
* The search vectors are made before the first analysis, so that they live in
* the constant plot. Each balance is solved again after the searches, and the
* figures below start from that solution.
let level         = 0
let channel_vlp   = 0
let channel_found = 0
let preamp_input  = 0
let sweep_low     = 0
let sweep_high    = 0
let low           = vlp_bottom
let high          = vlp_top
let trial         = 0

* channel balance: the injection pair carries the electrode offset
while trial < 28
  let level = (low + high) / 2
  alter vlp dc = $&level
  op
  if i(vhold) > 0
    let high = level
  else
    let low = level
  end
  let trial = trial + 1
end
let channel_vlp = level

* preamp balance: the injection pair centred on vref, the input searched
* The electrode is shorted for this search, so that the offset is the one at in.
alter vlp dc = 0
alter rspread = 1
alter rlayer = 1
let low   = -0.2
let high  = 0.2
let trial = 0
while trial < 28
  let level = (low + high) / 2
  alter vin dc = $&level
  op
  if i(vhold) > 0
    let high = level
  else
    let low = level
  end
  let trial = trial + 1
end
let preamp_input = level
let sweep_low    = preamp_input - 0.2
let sweep_high   = preamp_input + 0.2

op
let balance = i(vhold)
let offset = v(in) - v(vref)
echo "result input_offset $&offset" >> results.txt
echo "result balance_current $&balance" >> results.txt

alter rspread = 200k
alter rlayer = 85meg
alter vin dc = $&electrode_offset
alter vlp dc = $&channel_vlp
op
let balance = i(vhold)
let absolute = channel_vlp - vlp_bottom
let channel_input = v(in) - v(vref)
let gate_current = -i(vlp)
echo "result vlp_level $&absolute" >> results.txt
echo "result channel_input $&channel_input" >> results.txt
echo "result vlp_balance_current $&balance" >> results.txt
echo "result gate_current $&gate_current" >> results.txt
if abs(balance) < 1e-9
  let channel_found = 1
end

* ------------------------------------------------------------------------------
* Small-signal figures at the channel's balance, else at the preamp's
* ------------------------------------------------------------------------------
if channel_found < 1
  alter vlp dc = 0
  alter vin dc = $&preamp_input
end

* input and injection transconductance, current into vo1
alter vin acmag = 1
ac lin 1 1k 1k
let input_real = real(i(vhold) / v(in, vref))
let input_imag = imag(i(vhold) / v(in, vref))
echo "result input_real $&input_real" >> results.txt
echo "result input_imag $&input_imag" >> results.txt
alter vin acmag = 0
alter vlp acmag = 1
ac lin 1 1k 1k
let injection_real = real(i(vhold))
echo "result injection_real $&injection_real" >> results.txt

* injection gate admittance, the load on R_lp, in its band
ac lin 1 1 1
let gate_conductance = -real(i(vlp))
let gate_capacitance = -imag(i(vlp)) / (2 * pi)
echo "result gate_conductance $&gate_conductance" >> results.txt
echo "result gate_capacitance $&gate_capacitance" >> results.txt
alter vlp acmag = 0

* admittance of vo1
alter vhold acmag = 1
ac lin 1 1k 1k
let stage_conductance = -real(i(vhold))
let stage_capacitance = -imag(i(vhold)) / (2 * pi * 1k)
echo "result stage_conductance $&stage_conductance" >> results.txt
echo "result stage_capacitance $&stage_capacitance" >> results.txt
alter vhold acmag = 0

* divider ratio and load
alter vout acmag = 1
ac lin 1 1k 1k
let feedback_ratio = real(v(xpreamp.inn))
let divider_resistance = -1 / real(i(vout))
echo "result feedback_ratio $&feedback_ratio" >> results.txt
echo "result divider_resistance $&divider_resistance" >> results.txt

* input capacitance with inn following in, as inside the gain loop
let follow = 1 / feedback_ratio
alter vout acmag = $&follow
alter vin acmag = 1
ac lin 1 1k 1k
let input_capacitance = imag(-i(vin) / v(in, vref)) / (2 * pi * 1k)
echo "result input_capacitance $&input_capacitance" >> results.txt
alter vout acmag = 0
alter vin acmag = 0

* gate current of the input pair at DC
op
let bias_current = -i(vin)
echo "result input_bias_current $&bias_current" >> results.txt

* reference to vo1 current, with in, out and vlp riding on vref
alter vreference acmag = 1
ac lin 1 1k 1k
let reference_real = real(i(vhold))
let reference_imag = imag(i(vhold))
echo "result reference_real $&reference_real" >> results.txt
echo "result reference_imag $&reference_imag" >> results.txt
alter vreference acmag = 0

* supply to vo1 current
alter vsupply acmag = 1
ac lin 1 1k 1k
let supply_real = real(i(vhold))
let supply_imag = imag(i(vhold))
echo "result supply_real $&supply_real" >> results.txt
echo "result supply_imag $&supply_imag" >> results.txt
alter vsupply acmag = 0

* input-referred noise with vo1 open in band
alter lhold = 1e22
noise v(vo1) vin dec 20 1 10k
setplot previous
wrdata preamp_noise.txt inoise_spectrum
alter lhold = 1n

* ------------------------------------------------------------------------------
* Large-signal figures at the preamp's balance, injection pair centred
* ------------------------------------------------------------------------------
alter vlp dc = 0
alter vin dc = $&preamp_input
alter rspread = 1
alter rlayer = 1

* input and injection transconductance at the centre
alter vin acmag = 1
ac lin 1 1k 1k
let centre_real = real(i(vhold))
echo "result input_centre_real $&centre_real" >> results.txt
alter vin acmag = 0
alter vlp acmag = 1
ac lin 1 1k 1k
let centre_real = real(i(vhold))
echo "result injection_centre_real $&centre_real" >> results.txt
alter vlp acmag = 0

* current into vo1 over 200 mV either side of the input's centre
* The folding branches, not the input pair, set the limit reached here.
dc vin $&sweep_low $&sweep_high 5m
wrdata input_sweep.txt i(vhold)
.endc
.end
