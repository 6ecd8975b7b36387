sweep: gain deviation over +-1.0 V output, clock and sampling load running
* ============================================================================
*  sweep.sp                output staircase for gain deviation
* ============================================================================
* Seven input plateaus of ten periods each (the first one longer, for the
* power-up).  The post averages what the next stage holds, the sampling
* capacitor just before each NCLK rising edge, over the last four periods of
* each plateau.
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
Xsupply vdd vddd 0 segmented_supplies
Xref    vmid vref 0 bench_references powerup=1
Xclk    nclk 0 nulling_clock
Xguard  0 step_guard

* input levels for OUT - VMID of -1.0 -0.5 -0.25 0 0.25 0.5 1.0 V at 2020,
* each changed 10 us after a rising NCLK edge.  The first level is held for
* 2.7 ms: the auto-zero loops settle from the reset with a time constant of
* about 500 us at slow, and a drift left in the first plateaus reads as gain
* deviation (2.06 % with a 1.3 ms first plateau, sim sweep, slow).
Vstair vin 0 pwl(0 -495.05u 2705u -495.05u 2706u -247.52u 3405u -247.52u
+ 3406u -123.76u 4105u -123.76u 4106u 0u 4805u 0u 4806u 123.76u
+ 5505u 123.76u 5506u 247.52u 6205u 247.52u 6206u 495.05u 6905u 495.05u)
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

.save v(xload.sample) v(nclk) v(vmid) v(vin)

.option klu

.control
set wr_vecnames
set wr_singlescale
tran 0.1u 6905u 0 2u uic
wrdata sweep.txt v(xload.sample) v(nclk) v(vmid) v(vin)
.endc
.end
