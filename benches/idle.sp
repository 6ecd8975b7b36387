idle: offset and supply current with the nulling clock running
* ============================================================================
*  idle.sp                 offset and supply current, clock running
* ============================================================================
.include cells/readout.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
*  Sources
* ----------------------------------------------------------------------------
Vdd     vdd_source  0 {vdd}
Rdd     vdd_source  vdd 1
Vddd    vddd_source 0 {vddd}
Rddd    vddd_source vddd 1
Xref    vmid vref 0 bench_references
Xclk    nclk 0 nulling_clock
Xact    act   0 detector_string
Xblind  blind 0 detector_string

Xcode   vddd 0 c0 c1 c2 c3 c4 c5 c6 search cmp_en strobe code_64

* ----------------------------------------------------------------------------
*  Channel and load
* ----------------------------------------------------------------------------
Xchan vdd vddd 0 act blind out vmid vref nclk c0 c1 c2 c3 c4 c5 c6
+     search cmp_en strobe cmp azp azn auxp auxn readout
Xload out vmid nclk 0 sampling_load
.ic v(auxp)=1.0 v(auxn)=1.0
.nodeset v(xchan.out1)={vcm} v(xchan.fb)={vcm} v(xchan.tap)={vcm} v(xchan.xnull.nout)=1.0
+ v(xchan.vaux)=1.0 v(out)={vdd/2}

.save v(out) v(vmid) v(azp) v(azn) v(auxp) v(auxn) v(xchan.vaux)
+     i(vdd) i(vddd)


.control
tran 0.1u 1470u 0 0.5u
meas tran out_avg   avg v(out)  from=1120u to=1470u
meas tran vmid_avg  avg v(vmid) from=1120u to=1470u
meas tran idd_avg   avg i(vdd)  from=1120u to=1470u
meas tran iddd_avg  avg i(vddd) from=1120u to=1470u
meas tran azp_end   find v(azp) at=1470u
meas tran azn_end   find v(azn) at=1470u
meas tran auxp_end  find v(auxp) at=1470u
meas tran auxn_end  find v(auxn) at=1470u
meas tran vaux_end  find v(xchan.vaux) at=1470u
let stop_time = time[length(time)-1]
if stop_time < 1469.9u
  echo "transient stopped early"
  quit 1
end
let offset = (out_avg - vmid_avg)/2020*1e6
let idd = -idd_avg*1e6
let iddd = -iddd_avg*1e6
echo "offset_uv = $&offset"
echo "idd_ua = $&idd"
echo "iddd_ua = $&iddd"
echo "azp_v = $&azp_end"
echo "azn_v = $&azn_end"
echo "auxp_v = $&auxp_end"
echo "auxn_v = $&auxn_end"
echo "vaux_v = $&vaux_end"
.endc
.end
