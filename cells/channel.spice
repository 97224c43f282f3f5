* ==============================================================================
* channel.spice  Recording channel, leaf cells joined with wire loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Channel with its three loops open at named pins
* ------------------------------------------------------------------------------
* gain_return feeds R2, servo_sense feeds the servo stack and buffer_feedback is
* the buffer's inverting input. The channel below ties all three to out, and the
* loop-gain benches break one of them at a time. vint is a pin too, so that a
* small-signal bench can hold it at its settle level.
.subckt channel_loops vdd vss in vref vpr iref lfp settle ovl under out
+ gain_return servo_sense buffer_feedback vint

xbias     vdd vss iref vref lfp ipreamp ibuffer iservo ioverload vset     bias
xpreamp   vdd vss in vref gain_return vo1 vlp vref lfp ipreamp            preamp
xbuffer   vdd vss vo1 buffer_feedback out ibuffer                         buffer
xservo    vdd vss servo_sense vref vpr settle ovl lfp vint vlp iservo servo
xoverload vdd vss out vref ovl under ioverload                            overload

* Wire loads between blocks, estimates. The preamp's own wiring, the input's
* too, comes from its extracted layout.
cwire_vref      vref      vss  60f
cwire_vo1       vo1       vss  40f
cwire_out       out       vss  60f
cwire_vint      vint      vss  20f
cwire_vlp       vlp       vss  20f
cwire_vset      vset      vss  20f
cwire_ipreamp   ipreamp   vss  15f
cwire_ibuffer   ibuffer   vss  15f
cwire_iservo    iservo    vss  15f
cwire_iovl      ioverload vss  15f
cwire_ovl       ovl       vss  10f
cwire_return    gain_return vss 10f
cwire_sense     servo_sense vss 10f
cwire_feedback  buffer_feedback vss 10f
.ends channel_loops

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
.subckt channel vdd vss in vref vpr iref lfp settle ovl under out
xloops vdd vss in vref vpr iref lfp settle ovl under out out out out
+ vint channel_loops
.ends channel
