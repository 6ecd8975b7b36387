model DAC codes: TAP against BLIND at every code, search low and high
* ============================================================================
*  dac_codes.sp            DAC output at every code
* ============================================================================

* ----------------------------------------------------------------------------
*  Supplies, bias and codes
* ----------------------------------------------------------------------------
Vdd     vdd  0 {vdd}
Vddd    vddd 0 {vddd}
Vcm     cm   0 {vcm}
Vref    vref 0 1.2
Xbias   vdd 0 ib_main ib_null ib_stage2 ib_dac ib_cmp vaux bias
XMmain  ib_main ib_main 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMnull  ib_null ib_null 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMs2    ib_stage2 ib_stage2 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
XMcmp   ib_cmp ib_cmp 0 0 sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
Vc0     code0  0 0
Vc1     code1  0 0
Vc2     code2  0 0
Vc3     code3  0 0
Vc4     code4  0 0
Vc5     code5  0 0
Vc6     code6  0 {vddd}
Vsearch search 0 0

* ----------------------------------------------------------------------------
*  DAC with BLIND on the common mode
* ----------------------------------------------------------------------------
Xdac    vdd vddd 0 cm tap vref code0 code1 code2 code3 code4 code5 code6 search
+       ib_dac pedestal_dac

.option klu

.control
* ----------------------------------------------------------------------------
*  Operating point at code 64
* ----------------------------------------------------------------------------
set point_error = 1
foreach pivot 0.1 0.01 0.001
  if $point_error > 0
    option pivrel=$pivot
    op
    let tap_error = abs(v(tap) - v(cm))
    set point_error = 0
    if tap_error > 1e-4
      set point_error = 1
    end
    echo "code point with pivrel $pivot: error $point_error"
  end
end
if $point_error > 0
  echo "no codes: no operating point passed its checks"
  quit 1
end

* ----------------------------------------------------------------------------
*  Every code, search low then high
* ----------------------------------------------------------------------------
* Every op starts a plot of its own, so the loops count in shell variables.
* Each line reads "dac_code SEARCH CODE6 ... CODE0 TAP-BLIND".
let logic = v(vddd)
set logic = "$&logic"
foreach state 0 1
  let level = $state*$logic
  alter vsearch dc = $&level
  foreach bit6 0 1
    let level = $bit6*$logic
    alter vc6 dc = $&level
    foreach bit5 0 1
      let level = $bit5*$logic
      alter vc5 dc = $&level
      foreach bit4 0 1
        let level = $bit4*$logic
        alter vc4 dc = $&level
        foreach bit3 0 1
          let level = $bit3*$logic
          alter vc3 dc = $&level
          foreach bit2 0 1
            let level = $bit2*$logic
            alter vc2 dc = $&level
            foreach bit1 0 1
              let level = $bit1*$logic
              alter vc1 dc = $&level
              foreach bit0 0 1
                let level = $bit0*$logic
                alter vc0 dc = $&level
                op
                let difference = v(tap) - v(cm)
                echo "dac_code $state $bit6 $bit5 $bit4 $bit3 $bit2 $bit1 $bit0 $&difference"
                destroy $curplot
              end
            end
          end
        end
      end
    end
  end
end
echo "codes_done = 1"
.endc
.end
