* ============================================================================
*  nulling_clock.inc       NCLK, 14.28 kHz, 5 ns edges, through 200 ohm
* ============================================================================
* Written by benches/make_clock.py; edit the generator, not this file.
* 200 periods of 70 us, first rising edge at 35 us.

.subckt nulling_clock nclk vss
Vclk  nclk_source vss pwl(
+ 0 0 35u 0 35.005u {vddd} 70u {vddd} 70.005u 0 105u 0 105.005u {vddd} 140u {vddd}
+ 140.005u 0 175u 0 175.005u {vddd} 210u {vddd} 210.005u 0 245u 0 245.005u {vddd} 280u {vddd}
+ 280.005u 0 315u 0 315.005u {vddd} 350u {vddd} 350.005u 0 385u 0 385.005u {vddd} 420u {vddd}
+ 420.005u 0 455u 0 455.005u {vddd} 490u {vddd} 490.005u 0 525u 0 525.005u {vddd} 560u {vddd}
+ 560.005u 0 595u 0 595.005u {vddd} 630u {vddd} 630.005u 0 665u 0 665.005u {vddd} 700u {vddd}
+ 700.005u 0 735u 0 735.005u {vddd} 770u {vddd} 770.005u 0 805u 0 805.005u {vddd} 840u {vddd}
+ 840.005u 0 875u 0 875.005u {vddd} 910u {vddd} 910.005u 0 945u 0 945.005u {vddd} 980u {vddd}
+ 980.005u 0 1015u 0 1015.005u {vddd} 1050u {vddd} 1050.005u 0 1085u 0 1085.005u {vddd} 1120u {vddd}
+ 1120.005u 0 1155u 0 1155.005u {vddd} 1190u {vddd} 1190.005u 0 1225u 0 1225.005u {vddd} 1260u {vddd}
+ 1260.005u 0 1295u 0 1295.005u {vddd} 1330u {vddd} 1330.005u 0 1365u 0 1365.005u {vddd} 1400u {vddd}
+ 1400.005u 0 1435u 0 1435.005u {vddd} 1470u {vddd} 1470.005u 0 1505u 0 1505.005u {vddd} 1540u {vddd}
+ 1540.005u 0 1575u 0 1575.005u {vddd} 1610u {vddd} 1610.005u 0 1645u 0 1645.005u {vddd} 1680u {vddd}
+ 1680.005u 0 1715u 0 1715.005u {vddd} 1750u {vddd} 1750.005u 0 1785u 0 1785.005u {vddd} 1820u {vddd}
+ 1820.005u 0 1855u 0 1855.005u {vddd} 1890u {vddd} 1890.005u 0 1925u 0 1925.005u {vddd} 1960u {vddd}
+ 1960.005u 0 1995u 0 1995.005u {vddd} 2030u {vddd} 2030.005u 0 2065u 0 2065.005u {vddd} 2100u {vddd}
+ 2100.005u 0 2135u 0 2135.005u {vddd} 2170u {vddd} 2170.005u 0 2205u 0 2205.005u {vddd} 2240u {vddd}
+ 2240.005u 0 2275u 0 2275.005u {vddd} 2310u {vddd} 2310.005u 0 2345u 0 2345.005u {vddd} 2380u {vddd}
+ 2380.005u 0 2415u 0 2415.005u {vddd} 2450u {vddd} 2450.005u 0 2485u 0 2485.005u {vddd} 2520u {vddd}
+ 2520.005u 0 2555u 0 2555.005u {vddd} 2590u {vddd} 2590.005u 0 2625u 0 2625.005u {vddd} 2660u {vddd}
+ 2660.005u 0 2695u 0 2695.005u {vddd} 2730u {vddd} 2730.005u 0 2765u 0 2765.005u {vddd} 2800u {vddd}
+ 2800.005u 0 2835u 0 2835.005u {vddd} 2870u {vddd} 2870.005u 0 2905u 0 2905.005u {vddd} 2940u {vddd}
+ 2940.005u 0 2975u 0 2975.005u {vddd} 3010u {vddd} 3010.005u 0 3045u 0 3045.005u {vddd} 3080u {vddd}
+ 3080.005u 0 3115u 0 3115.005u {vddd} 3150u {vddd} 3150.005u 0 3185u 0 3185.005u {vddd} 3220u {vddd}
+ 3220.005u 0 3255u 0 3255.005u {vddd} 3290u {vddd} 3290.005u 0 3325u 0 3325.005u {vddd} 3360u {vddd}
+ 3360.005u 0 3395u 0 3395.005u {vddd} 3430u {vddd} 3430.005u 0 3465u 0 3465.005u {vddd} 3500u {vddd}
+ 3500.005u 0 3535u 0 3535.005u {vddd} 3570u {vddd} 3570.005u 0 3605u 0 3605.005u {vddd} 3640u {vddd}
+ 3640.005u 0 3675u 0 3675.005u {vddd} 3710u {vddd} 3710.005u 0 3745u 0 3745.005u {vddd} 3780u {vddd}
+ 3780.005u 0 3815u 0 3815.005u {vddd} 3850u {vddd} 3850.005u 0 3885u 0 3885.005u {vddd} 3920u {vddd}
+ 3920.005u 0 3955u 0 3955.005u {vddd} 3990u {vddd} 3990.005u 0 4025u 0 4025.005u {vddd} 4060u {vddd}
+ 4060.005u 0 4095u 0 4095.005u {vddd} 4130u {vddd} 4130.005u 0 4165u 0 4165.005u {vddd} 4200u {vddd}
+ 4200.005u 0 4235u 0 4235.005u {vddd} 4270u {vddd} 4270.005u 0 4305u 0 4305.005u {vddd} 4340u {vddd}
+ 4340.005u 0 4375u 0 4375.005u {vddd} 4410u {vddd} 4410.005u 0 4445u 0 4445.005u {vddd} 4480u {vddd}
+ 4480.005u 0 4515u 0 4515.005u {vddd} 4550u {vddd} 4550.005u 0 4585u 0 4585.005u {vddd} 4620u {vddd}
+ 4620.005u 0 4655u 0 4655.005u {vddd} 4690u {vddd} 4690.005u 0 4725u 0 4725.005u {vddd} 4760u {vddd}
+ 4760.005u 0 4795u 0 4795.005u {vddd} 4830u {vddd} 4830.005u 0 4865u 0 4865.005u {vddd} 4900u {vddd}
+ 4900.005u 0 4935u 0 4935.005u {vddd} 4970u {vddd} 4970.005u 0 5005u 0 5005.005u {vddd} 5040u {vddd}
+ 5040.005u 0 5075u 0 5075.005u {vddd} 5110u {vddd} 5110.005u 0 5145u 0 5145.005u {vddd} 5180u {vddd}
+ 5180.005u 0 5215u 0 5215.005u {vddd} 5250u {vddd} 5250.005u 0 5285u 0 5285.005u {vddd} 5320u {vddd}
+ 5320.005u 0 5355u 0 5355.005u {vddd} 5390u {vddd} 5390.005u 0 5425u 0 5425.005u {vddd} 5460u {vddd}
+ 5460.005u 0 5495u 0 5495.005u {vddd} 5530u {vddd} 5530.005u 0 5565u 0 5565.005u {vddd} 5600u {vddd}
+ 5600.005u 0 5635u 0 5635.005u {vddd} 5670u {vddd} 5670.005u 0 5705u 0 5705.005u {vddd} 5740u {vddd}
+ 5740.005u 0 5775u 0 5775.005u {vddd} 5810u {vddd} 5810.005u 0 5845u 0 5845.005u {vddd} 5880u {vddd}
+ 5880.005u 0 5915u 0 5915.005u {vddd} 5950u {vddd} 5950.005u 0 5985u 0 5985.005u {vddd} 6020u {vddd}
+ 6020.005u 0 6055u 0 6055.005u {vddd} 6090u {vddd} 6090.005u 0 6125u 0 6125.005u {vddd} 6160u {vddd}
+ 6160.005u 0 6195u 0 6195.005u {vddd} 6230u {vddd} 6230.005u 0 6265u 0 6265.005u {vddd} 6300u {vddd}
+ 6300.005u 0 6335u 0 6335.005u {vddd} 6370u {vddd} 6370.005u 0 6405u 0 6405.005u {vddd} 6440u {vddd}
+ 6440.005u 0 6475u 0 6475.005u {vddd} 6510u {vddd} 6510.005u 0 6545u 0 6545.005u {vddd} 6580u {vddd}
+ 6580.005u 0 6615u 0 6615.005u {vddd} 6650u {vddd} 6650.005u 0 6685u 0 6685.005u {vddd} 6720u {vddd}
+ 6720.005u 0 6755u 0 6755.005u {vddd} 6790u {vddd} 6790.005u 0 6825u 0 6825.005u {vddd} 6860u {vddd}
+ 6860.005u 0 6895u 0 6895.005u {vddd} 6930u {vddd} 6930.005u 0 6965u 0 6965.005u {vddd} 7000u {vddd}
+ 7000.005u 0 7035u 0 7035.005u {vddd} 7070u {vddd} 7070.005u 0 7105u 0 7105.005u {vddd} 7140u {vddd}
+ 7140.005u 0 7175u 0 7175.005u {vddd} 7210u {vddd} 7210.005u 0 7245u 0 7245.005u {vddd} 7280u {vddd}
+ 7280.005u 0 7315u 0 7315.005u {vddd} 7350u {vddd} 7350.005u 0 7385u 0 7385.005u {vddd} 7420u {vddd}
+ 7420.005u 0 7455u 0 7455.005u {vddd} 7490u {vddd} 7490.005u 0 7525u 0 7525.005u {vddd} 7560u {vddd}
+ 7560.005u 0 7595u 0 7595.005u {vddd} 7630u {vddd} 7630.005u 0 7665u 0 7665.005u {vddd} 7700u {vddd}
+ 7700.005u 0 7735u 0 7735.005u {vddd} 7770u {vddd} 7770.005u 0 7805u 0 7805.005u {vddd} 7840u {vddd}
+ 7840.005u 0 7875u 0 7875.005u {vddd} 7910u {vddd} 7910.005u 0 7945u 0 7945.005u {vddd} 7980u {vddd}
+ 7980.005u 0 8015u 0 8015.005u {vddd} 8050u {vddd} 8050.005u 0 8085u 0 8085.005u {vddd} 8120u {vddd}
+ 8120.005u 0 8155u 0 8155.005u {vddd} 8190u {vddd} 8190.005u 0 8225u 0 8225.005u {vddd} 8260u {vddd}
+ 8260.005u 0 8295u 0 8295.005u {vddd} 8330u {vddd} 8330.005u 0 8365u 0 8365.005u {vddd} 8400u {vddd}
+ 8400.005u 0 8435u 0 8435.005u {vddd} 8470u {vddd} 8470.005u 0 8505u 0 8505.005u {vddd} 8540u {vddd}
+ 8540.005u 0 8575u 0 8575.005u {vddd} 8610u {vddd} 8610.005u 0 8645u 0 8645.005u {vddd} 8680u {vddd}
+ 8680.005u 0 8715u 0 8715.005u {vddd} 8750u {vddd} 8750.005u 0 8785u 0 8785.005u {vddd} 8820u {vddd}
+ 8820.005u 0 8855u 0 8855.005u {vddd} 8890u {vddd} 8890.005u 0 8925u 0 8925.005u {vddd} 8960u {vddd}
+ 8960.005u 0 8995u 0 8995.005u {vddd} 9030u {vddd} 9030.005u 0 9065u 0 9065.005u {vddd} 9100u {vddd}
+ 9100.005u 0 9135u 0 9135.005u {vddd} 9170u {vddd} 9170.005u 0 9205u 0 9205.005u {vddd} 9240u {vddd}
+ 9240.005u 0 9275u 0 9275.005u {vddd} 9310u {vddd} 9310.005u 0 9345u 0 9345.005u {vddd} 9380u {vddd}
+ 9380.005u 0 9415u 0 9415.005u {vddd} 9450u {vddd} 9450.005u 0 9485u 0 9485.005u {vddd} 9520u {vddd}
+ 9520.005u 0 9555u 0 9555.005u {vddd} 9590u {vddd} 9590.005u 0 9625u 0 9625.005u {vddd} 9660u {vddd}
+ 9660.005u 0 9695u 0 9695.005u {vddd} 9730u {vddd} 9730.005u 0 9765u 0 9765.005u {vddd} 9800u {vddd}
+ 9800.005u 0 9835u 0 9835.005u {vddd} 9870u {vddd} 9870.005u 0 9905u 0 9905.005u {vddd} 9940u {vddd}
+ 9940.005u 0 9975u 0 9975.005u {vddd} 10010u {vddd} 10010.005u 0 10045u 0 10045.005u {vddd} 10080u {vddd}
+ 10080.005u 0 10115u 0 10115.005u {vddd} 10150u {vddd} 10150.005u 0 10185u 0 10185.005u {vddd} 10220u {vddd}
+ 10220.005u 0 10255u 0 10255.005u {vddd} 10290u {vddd} 10290.005u 0 10325u 0 10325.005u {vddd} 10360u {vddd}
+ 10360.005u 0 10395u 0 10395.005u {vddd} 10430u {vddd} 10430.005u 0 10465u 0 10465.005u {vddd} 10500u {vddd}
+ 10500.005u 0 10535u 0 10535.005u {vddd} 10570u {vddd} 10570.005u 0 10605u 0 10605.005u {vddd} 10640u {vddd}
+ 10640.005u 0 10675u 0 10675.005u {vddd} 10710u {vddd} 10710.005u 0 10745u 0 10745.005u {vddd} 10780u {vddd}
+ 10780.005u 0 10815u 0 10815.005u {vddd} 10850u {vddd} 10850.005u 0 10885u 0 10885.005u {vddd} 10920u {vddd}
+ 10920.005u 0 10955u 0 10955.005u {vddd} 10990u {vddd} 10990.005u 0 11025u 0 11025.005u {vddd} 11060u {vddd}
+ 11060.005u 0 11095u 0 11095.005u {vddd} 11130u {vddd} 11130.005u 0 11165u 0 11165.005u {vddd} 11200u {vddd}
+ 11200.005u 0 11235u 0 11235.005u {vddd} 11270u {vddd} 11270.005u 0 11305u 0 11305.005u {vddd} 11340u {vddd}
+ 11340.005u 0 11375u 0 11375.005u {vddd} 11410u {vddd} 11410.005u 0 11445u 0 11445.005u {vddd} 11480u {vddd}
+ 11480.005u 0 11515u 0 11515.005u {vddd} 11550u {vddd} 11550.005u 0 11585u 0 11585.005u {vddd} 11620u {vddd}
+ 11620.005u 0 11655u 0 11655.005u {vddd} 11690u {vddd} 11690.005u 0 11725u 0 11725.005u {vddd} 11760u {vddd}
+ 11760.005u 0 11795u 0 11795.005u {vddd} 11830u {vddd} 11830.005u 0 11865u 0 11865.005u {vddd} 11900u {vddd}
+ 11900.005u 0 11935u 0 11935.005u {vddd} 11970u {vddd} 11970.005u 0 12005u 0 12005.005u {vddd} 12040u {vddd}
+ 12040.005u 0 12075u 0 12075.005u {vddd} 12110u {vddd} 12110.005u 0 12145u 0 12145.005u {vddd} 12180u {vddd}
+ 12180.005u 0 12215u 0 12215.005u {vddd} 12250u {vddd} 12250.005u 0 12285u 0 12285.005u {vddd} 12320u {vddd}
+ 12320.005u 0 12355u 0 12355.005u {vddd} 12390u {vddd} 12390.005u 0 12425u 0 12425.005u {vddd} 12460u {vddd}
+ 12460.005u 0 12495u 0 12495.005u {vddd} 12530u {vddd} 12530.005u 0 12565u 0 12565.005u {vddd} 12600u {vddd}
+ 12600.005u 0 12635u 0 12635.005u {vddd} 12670u {vddd} 12670.005u 0 12705u 0 12705.005u {vddd} 12740u {vddd}
+ 12740.005u 0 12775u 0 12775.005u {vddd} 12810u {vddd} 12810.005u 0 12845u 0 12845.005u {vddd} 12880u {vddd}
+ 12880.005u 0 12915u 0 12915.005u {vddd} 12950u {vddd} 12950.005u 0 12985u 0 12985.005u {vddd} 13020u {vddd}
+ 13020.005u 0 13055u 0 13055.005u {vddd} 13090u {vddd} 13090.005u 0 13125u 0 13125.005u {vddd} 13160u {vddd}
+ 13160.005u 0 13195u 0 13195.005u {vddd} 13230u {vddd} 13230.005u 0 13265u 0 13265.005u {vddd} 13300u {vddd}
+ 13300.005u 0 13335u 0 13335.005u {vddd} 13370u {vddd} 13370.005u 0 13405u 0 13405.005u {vddd} 13440u {vddd}
+ 13440.005u 0 13475u 0 13475.005u {vddd} 13510u {vddd} 13510.005u 0 13545u 0 13545.005u {vddd} 13580u {vddd}
+ 13580.005u 0 13615u 0 13615.005u {vddd} 13650u {vddd} 13650.005u 0 13685u 0 13685.005u {vddd} 13720u {vddd}
+ 13720.005u 0 13755u 0 13755.005u {vddd} 13790u {vddd} 13790.005u 0 13825u 0 13825.005u {vddd} 13860u {vddd}
+ 13860.005u 0 13895u 0 13895.005u {vddd} 13930u {vddd} 13930.005u 0 13965u 0 13965.005u {vddd} 14000u {vddd}
+ 14000.005u 0
+ )
Rclk  nclk_source nclk 200
.ends nulling_clock
