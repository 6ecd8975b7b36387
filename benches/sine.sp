sine: 100 uV, 100 Hz input into the sampling load
* ============================================================================
*  sine.sp                 100 uV 100 Hz sine through the channel
* ============================================================================
* The post fits the sine to what the next stage holds, the sampling
* capacitor just before each NCLK rising edge, over one period after 2 ms.
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
* A single 10 us ramp stopped at 0.65 us with the re-routed nulling
* amplifier (design notes 10.8), so the supplies rise in 20 steps, as in
* the sweep deck.
Xsupply vdd vddd 0 segmented_supplies
Xref    vmid vref 0 bench_references powerup=1
Xclk    nclk 0 nulling_clock

* No step guard here: this deck finishes without it and gives the same
* amplitude with 13 % less CPU (design notes 8.4).

Vsine   vin 0 sin(0 100u 100 0)
Xact    act_string 0 detector_string powerup=1
Ein     act act_string vin 0 1
Xblind  blind 0 detector_string powerup=1

Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe nulling freeze code_64
Vrst    rst_source 0 pwl(0 0 200u 0 200.005u {vddd})
Rrst    rst_source rst_n 1k

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk rst_n nulling freeze c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load

.save v(xload.sample) v(nclk) v(vmid)

* pivrel = 0.1 as in the trim deck: with the default threshold the run at slow
* stopped with "timestep too small" 16 ns after the NCLK edge at 3.5 ms
* (design notes, "The sine at slow").  reltol is 1e-3 here, because the
* amplitude moves by 2 uV from the 1e-4 of every other deck and the run takes
* 45 % of the Newton iterations (design notes, "Tolerance of the sine run").
.option klu pivrel=0.1 reltol=1e-3

.control
set wr_vecnames
set wr_singlescale
tran 0.1u 12m 0 2u uic
wrdata sine.txt v(xload.sample) v(nclk) v(vmid)
.endc
.end
