channel noise bench, high range, idle
.include sources.spice

.param vdd=3.3 vddd=1.2
.options sparse

* supplies and module side
Vdda vdda 0 {vdd}
Xreferences vref vbl module_references
Xthreshold ith threshold_sink current=10u

* sipm current and the summing-node test current
Xdetector in sipm_detector
Iinput 0 in dc 0 ac 1
Itest 0 summing dc 0 ac 0

* analog chain, controls held at the idle levels
Xbias vdda 0 bias_buffer bias_integrator bias_holder bias_discriminator bias_peak bias_generator
Xbuffer_bias vref common bias_buffer pmos_bias load_bias source_gate servo vdda vdda 0 buffer_bias
Xbuffer in vref summing comparison regulation regulation amplifier_drain amplifier_drain servo common bias_buffer pmos_bias load_bias source_gate vdda 0 input_buffer
Xintegrator summing out out vbl 0 0 0 vdda bias_integrator vdda 0 integrator
Xholder out summing vbl 0 holder_error holder_hold vdda bias_holder vdda 0 baseline_holder

* The transimpedances are taken with the holder loop open above dc, as the freeze leaves it
* in a window, and the noise with the loop closed, as in idle, where it tracks slow noise.
Lfreeze holder_error holder_hold 1e12
Xpeak out vout vbl 0 0 bias_peak vdda 0 peak_loop peak_loop peak_feedback peak_feedback peak_detector
Xdiscriminator comparison ith discriminator_out 0 bias_discriminator vdda 0 null null clamp clamp clamp_sense discriminator
Cadc vout 0 2p
Cdiscriminator_load discriminator_out 0 20f

* wire estimates
Cwire_summing summing 0 10f
Cwire_out out 0 20f

.control
set wr_singlescale
set wr_vecnames

* sweeps ending at 1 and 10 GHz
foreach stop 1g 10g
  alter @lfreeze[inductance] = 1e12
  alter @itest[acmag] = 0
  alter @iinput[acmag] = 1
  ac dec 20 1k $stop
  let zin = mag(v(out))
  set input_plot = $curplot
  alter @itest[acmag] = 1
  alter @iinput[acmag] = 0
  ac dec 20 1k $stop
  let ztrans = mag(v(out))
  set summing_plot = $curplot
  alter @itest[acmag] = 0
  alter @iinput[acmag] = 1
  alter @lfreeze[inductance] = 1e-9
  noise v(out) iinput dec 20 1k $stop
  setplot previous
  let zin = {$input_plot}.zin
  let ztrans = {$summing_plot}.ztrans
  wrdata noise_{$stop}hz.txt onoise_spectrum ztrans zin
end
.endc
.end
