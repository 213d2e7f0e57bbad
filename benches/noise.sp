orcvi output noise at 870 mV and code 32, and each block's share
.include ../spice/orcvi_vi.spice
.include ../spice/orcvi.spice
.include pins.spice
.include code32.spice

* KLU refuses .noise, so this deck goes back to the Sparse solver.
.options sparse

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VSENSE sense 0 0.87 ac 1
RSENSE sense vin 1k
VSENSE2 sense2 0 0.82
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k

* NORMAL MODE
RTM 0 tm 50
RCH 0 ch 50
RS1 0 s1 50
RS0 0 s0 50

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

* OUTPUT CURRENT AS A VOLTAGE
* One volt a ampere, from the load's own source, so the sense adds no noise of its own.
HSENSE sense_out 0 VLOAD 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let iout_op = i(VLOAD)
set iout_text = "$&iout_op"

* DENSITY
* Each run leaves its integrated plot current, after the plot of the spectra.
noise v(sense_out) VSENSE dec 10 0.01 1meg
setplot previous
wrdata noise.dat onoise_spectrum inoise_spectrum

* INPUT DENSITY AT 1 HZ
* Ten points a decade from 10 mHz put the 21st point on 1 Hz.
* Every analysis opens a plot of its own, so the figures are carried on as text.
let frequency_1hz = frequency[20]
let density_1hz = inoise_spectrum[20]
set frequency_text = "$&frequency_1hz"
set density_text = "$&density_1hz"

* BAND OF THE TEMPERATURE READ
* The summary point makes the integrated plot carry every device's own share.
noise v(sense_out) VSENSE dec 5 0.1 10 1
let band_total = onoise_total
print all > noise_shares.txt

* A chain that does not convert has no noise figure.
if abs($frequency_text - 1) gt 1e-6
  echo the density sweep has no point at 1 Hz, so no noise figure is printed
else
if ($iout_text gt 40n) and ($iout_text lt 80n)
  let out_rms_pa = band_total * 1e12
  let in_density_1hz_uv = $density_text * 1e6
  print out_rms_pa in_density_1hz_uv
else
  echo the output is not converting at 870 mV, so no noise figure is printed
end
end
.endc
.end
