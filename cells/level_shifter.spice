* ==========================================================================
*  level_shifter.spice     1.2 V logic to 3.3 V level shifter
* ==========================================================================

.subckt level_shifter vdd vddd vss in out outb

* input inverter
XMIN      inb       in        vss       vss   sg13_hv_nmos w=0.5u  l=0.45u as=0.25p ad=0.25p ps=2u pd=2u  $ minimum, drives two gates
XMIP      inb       in        vddd      vddd  sg13_hv_pmos w=1u    l=0.4u  as=0.5p ad=0.5p ps=3u pd=3u  $ 1.08 V supply at ss needs the width

* cross-coupled latch
XMNA      outb      in        vss       vss   sg13_hv_nmos w=2u    l=0.45u as=1p ad=1p ps=5u pd=5u  $ must overpower MPA with 1.08 V gate drive
XMNB      out       inb       vss       vss   sg13_hv_nmos w=2u    l=0.45u as=1p ad=1p ps=5u pd=5u  $ must overpower MPB with 1.08 V gate drive
XMPA      outb      out       vdd       vdd   sg13_hv_pmos w=0.5u  l=4u    as=0.25p ad=0.25p ps=2u pd=2u  $ weak pull-up, long to lose the fight
XMPB      out       outb      vdd       vdd   sg13_hv_pmos w=0.5u  l=4u    as=0.25p ad=0.25p ps=2u pd=2u  $ weak pull-up, long to lose the fight
.ends level_shifter
