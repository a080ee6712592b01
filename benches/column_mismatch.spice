puca critical column read-back under mismatch at the nominal code
.include benches/include/timing.spice

* bench timing: writes of 19 ns, reads of 8 ns
.csparam vdd = {vdd}
.csparam tsae = {tsae}

* supplies
vdd vdd 0 {vdd}
vneg vneg 0 {vneg}

* sequence
* all ones, then for every row: write it to 0, read the row above (a 1), read the row
* (a 0 under fifteen 1s right after a 1), write it back to 1
* all zeros, then for every row: write it to 1 over the 0, read it (a fresh 1 under
* fifteen 0s), write it back to 0

* precharge, strobe, reference enabled from the start
vpre pre_in 0 pwl(0 0
+ 5.5n 0 {5.5e-9+tedge} {vdd} 22n {vdd} {22e-9+tedge} 0
+ 24.5n 0 {24.5e-9+tedge} {vdd} 41n {vdd} {41e-9+tedge} 0
+ 43.5n 0 {43.5e-9+tedge} {vdd} 48.5n {vdd} {48.5e-9+tedge} 0
+ 51.5n 0 {51.5e-9+tedge} {vdd} 56.5n {vdd} {56.5e-9+tedge} 0
+ 59.5n 0 {59.5e-9+tedge} {vdd} 76n {vdd} {76e-9+tedge} 0
+ 78.5n 0 {78.5e-9+tedge} {vdd} 95n {vdd} {95e-9+tedge} 0
+ 97.5n 0 {97.5e-9+tedge} {vdd} 102.5n {vdd} {102.5e-9+tedge} 0
+ 105.5n 0 {105.5e-9+tedge} {vdd} 110.5n {vdd} {110.5e-9+tedge} 0
+ 113.5n 0 {113.5e-9+tedge} {vdd} 130n {vdd} {130e-9+tedge} 0
+ 132.5n 0 {132.5e-9+tedge} {vdd} 149n {vdd} {149e-9+tedge} 0
+ 151.5n 0 {151.5e-9+tedge} {vdd} 156.5n {vdd} {156.5e-9+tedge} 0
+ 159.5n 0 {159.5e-9+tedge} {vdd} 164.5n {vdd} {164.5e-9+tedge} 0
+ 167.5n 0 {167.5e-9+tedge} {vdd} 184n {vdd} {184e-9+tedge} 0
+ 186.5n 0 {186.5e-9+tedge} {vdd} 203n {vdd} {203e-9+tedge} 0
+ 205.5n 0 {205.5e-9+tedge} {vdd} 210.5n {vdd} {210.5e-9+tedge} 0
+ 213.5n 0 {213.5e-9+tedge} {vdd} 218.5n {vdd} {218.5e-9+tedge} 0
+ 221.5n 0 {221.5e-9+tedge} {vdd} 238n {vdd} {238e-9+tedge} 0
+ 240.5n 0 {240.5e-9+tedge} {vdd} 257n {vdd} {257e-9+tedge} 0
+ 259.5n 0 {259.5e-9+tedge} {vdd} 264.5n {vdd} {264.5e-9+tedge} 0
+ 267.5n 0 {267.5e-9+tedge} {vdd} 272.5n {vdd} {272.5e-9+tedge} 0
+ 275.5n 0 {275.5e-9+tedge} {vdd} 292n {vdd} {292e-9+tedge} 0
+ 294.5n 0 {294.5e-9+tedge} {vdd} 311n {vdd} {311e-9+tedge} 0
+ 313.5n 0 {313.5e-9+tedge} {vdd} 318.5n {vdd} {318.5e-9+tedge} 0
+ 321.5n 0 {321.5e-9+tedge} {vdd} 326.5n {vdd} {326.5e-9+tedge} 0
+ 329.5n 0 {329.5e-9+tedge} {vdd} 346n {vdd} {346e-9+tedge} 0
+ 348.5n 0 {348.5e-9+tedge} {vdd} 365n {vdd} {365e-9+tedge} 0
+ 367.5n 0 {367.5e-9+tedge} {vdd} 372.5n {vdd} {372.5e-9+tedge} 0
+ 375.5n 0 {375.5e-9+tedge} {vdd} 380.5n {vdd} {380.5e-9+tedge} 0
+ 383.5n 0 {383.5e-9+tedge} {vdd} 400n {vdd} {400e-9+tedge} 0
+ 402.5n 0 {402.5e-9+tedge} {vdd} 419n {vdd} {419e-9+tedge} 0
+ 421.5n 0 {421.5e-9+tedge} {vdd} 426.5n {vdd} {426.5e-9+tedge} 0
+ 429.5n 0 {429.5e-9+tedge} {vdd} 434.5n {vdd} {434.5e-9+tedge} 0
+ 437.5n 0 {437.5e-9+tedge} {vdd} 454n {vdd} {454e-9+tedge} 0
+ 456.5n 0 {456.5e-9+tedge} {vdd} 473n {vdd} {473e-9+tedge} 0
+ 475.5n 0 {475.5e-9+tedge} {vdd} 480.5n {vdd} {480.5e-9+tedge} 0
+ 483.5n 0 {483.5e-9+tedge} {vdd} 488.5n {vdd} {488.5e-9+tedge} 0
+ 491.5n 0 {491.5e-9+tedge} {vdd} 508n {vdd} {508e-9+tedge} 0
+ 510.5n 0 {510.5e-9+tedge} {vdd} 527n {vdd} {527e-9+tedge} 0
+ 529.5n 0 {529.5e-9+tedge} {vdd} 534.5n {vdd} {534.5e-9+tedge} 0
+ 537.5n 0 {537.5e-9+tedge} {vdd} 542.5n {vdd} {542.5e-9+tedge} 0
+ 545.5n 0 {545.5e-9+tedge} {vdd} 562n {vdd} {562e-9+tedge} 0
+ 564.5n 0 {564.5e-9+tedge} {vdd} 581n {vdd} {581e-9+tedge} 0
+ 583.5n 0 {583.5e-9+tedge} {vdd} 588.5n {vdd} {588.5e-9+tedge} 0
+ 591.5n 0 {591.5e-9+tedge} {vdd} 596.5n {vdd} {596.5e-9+tedge} 0
+ 599.5n 0 {599.5e-9+tedge} {vdd} 616n {vdd} {616e-9+tedge} 0
+ 618.5n 0 {618.5e-9+tedge} {vdd} 635n {vdd} {635e-9+tedge} 0
+ 637.5n 0 {637.5e-9+tedge} {vdd} 642.5n {vdd} {642.5e-9+tedge} 0
+ 645.5n 0 {645.5e-9+tedge} {vdd} 650.5n {vdd} {650.5e-9+tedge} 0
+ 653.5n 0 {653.5e-9+tedge} {vdd} 670n {vdd} {670e-9+tedge} 0
+ 672.5n 0 {672.5e-9+tedge} {vdd} 689n {vdd} {689e-9+tedge} 0
+ 691.5n 0 {691.5e-9+tedge} {vdd} 696.5n {vdd} {696.5e-9+tedge} 0
+ 699.5n 0 {699.5e-9+tedge} {vdd} 704.5n {vdd} {704.5e-9+tedge} 0
+ 707.5n 0 {707.5e-9+tedge} {vdd} 724n {vdd} {724e-9+tedge} 0
+ 726.5n 0 {726.5e-9+tedge} {vdd} 743n {vdd} {743e-9+tedge} 0
+ 745.5n 0 {745.5e-9+tedge} {vdd} 750.5n {vdd} {750.5e-9+tedge} 0
+ 753.5n 0 {753.5e-9+tedge} {vdd} 758.5n {vdd} {758.5e-9+tedge} 0
+ 761.5n 0 {761.5e-9+tedge} {vdd} 778n {vdd} {778e-9+tedge} 0
+ 780.5n 0 {780.5e-9+tedge} {vdd} 797n {vdd} {797e-9+tedge} 0
+ 799.5n 0 {799.5e-9+tedge} {vdd} 804.5n {vdd} {804.5e-9+tedge} 0
+ 807.5n 0 {807.5e-9+tedge} {vdd} 812.5n {vdd} {812.5e-9+tedge} 0
+ 815.5n 0 {815.5e-9+tedge} {vdd} 832n {vdd} {832e-9+tedge} 0
+ 834.5n 0 {834.5e-9+tedge} {vdd} 851n {vdd} {851e-9+tedge} 0
+ 853.5n 0 {853.5e-9+tedge} {vdd} 858.5n {vdd} {858.5e-9+tedge} 0
+ 861.5n 0 {861.5e-9+tedge} {vdd} 866.5n {vdd} {866.5e-9+tedge} 0
+ 869.5n 0 {869.5e-9+tedge} {vdd} 886n {vdd} {886e-9+tedge} 0
+ 888.5n 0 {888.5e-9+tedge} {vdd} 905n {vdd} {905e-9+tedge} 0
+ 907.5n 0 {907.5e-9+tedge} {vdd} 924n {vdd} {924e-9+tedge} 0
+ 926.5n 0 {926.5e-9+tedge} {vdd} 931.5n {vdd} {931.5e-9+tedge} 0
+ 934.5n 0 {934.5e-9+tedge} {vdd} 951n {vdd} {951e-9+tedge} 0
+ 953.5n 0 {953.5e-9+tedge} {vdd} 970n {vdd} {970e-9+tedge} 0
+ 972.5n 0 {972.5e-9+tedge} {vdd} 977.5n {vdd} {977.5e-9+tedge} 0
+ 980.5n 0 {980.5e-9+tedge} {vdd} 997n {vdd} {997e-9+tedge} 0
+ 999.5n 0 {999.5e-9+tedge} {vdd} 1016n {vdd} {1016e-9+tedge} 0
+ 1018.5n 0 {1018.5e-9+tedge} {vdd} 1023.5n {vdd} {1023.5e-9+tedge} 0
+ 1026.5n 0 {1026.5e-9+tedge} {vdd} 1043n {vdd} {1043e-9+tedge} 0
+ 1045.5n 0 {1045.5e-9+tedge} {vdd} 1062n {vdd} {1062e-9+tedge} 0
+ 1064.5n 0 {1064.5e-9+tedge} {vdd} 1069.5n {vdd} {1069.5e-9+tedge} 0
+ 1072.5n 0 {1072.5e-9+tedge} {vdd} 1089n {vdd} {1089e-9+tedge} 0
+ 1091.5n 0 {1091.5e-9+tedge} {vdd} 1108n {vdd} {1108e-9+tedge} 0
+ 1110.5n 0 {1110.5e-9+tedge} {vdd} 1115.5n {vdd} {1115.5e-9+tedge} 0
+ 1118.5n 0 {1118.5e-9+tedge} {vdd} 1135n {vdd} {1135e-9+tedge} 0
+ 1137.5n 0 {1137.5e-9+tedge} {vdd} 1154n {vdd} {1154e-9+tedge} 0
+ 1156.5n 0 {1156.5e-9+tedge} {vdd} 1161.5n {vdd} {1161.5e-9+tedge} 0
+ 1164.5n 0 {1164.5e-9+tedge} {vdd} 1181n {vdd} {1181e-9+tedge} 0
+ 1183.5n 0 {1183.5e-9+tedge} {vdd} 1200n {vdd} {1200e-9+tedge} 0
+ 1202.5n 0 {1202.5e-9+tedge} {vdd} 1207.5n {vdd} {1207.5e-9+tedge} 0
+ 1210.5n 0 {1210.5e-9+tedge} {vdd} 1227n {vdd} {1227e-9+tedge} 0
+ 1229.5n 0 {1229.5e-9+tedge} {vdd} 1246n {vdd} {1246e-9+tedge} 0
+ 1248.5n 0 {1248.5e-9+tedge} {vdd} 1253.5n {vdd} {1253.5e-9+tedge} 0
+ 1256.5n 0 {1256.5e-9+tedge} {vdd} 1273n {vdd} {1273e-9+tedge} 0
+ 1275.5n 0 {1275.5e-9+tedge} {vdd} 1292n {vdd} {1292e-9+tedge} 0
+ 1294.5n 0 {1294.5e-9+tedge} {vdd} 1299.5n {vdd} {1299.5e-9+tedge} 0
+ 1302.5n 0 {1302.5e-9+tedge} {vdd} 1319n {vdd} {1319e-9+tedge} 0
+ 1321.5n 0 {1321.5e-9+tedge} {vdd} 1338n {vdd} {1338e-9+tedge} 0
+ 1340.5n 0 {1340.5e-9+tedge} {vdd} 1345.5n {vdd} {1345.5e-9+tedge} 0
+ 1348.5n 0 {1348.5e-9+tedge} {vdd} 1365n {vdd} {1365e-9+tedge} 0
+ 1367.5n 0 {1367.5e-9+tedge} {vdd} 1384n {vdd} {1384e-9+tedge} 0
+ 1386.5n 0 {1386.5e-9+tedge} {vdd} 1391.5n {vdd} {1391.5e-9+tedge} 0
+ 1394.5n 0 {1394.5e-9+tedge} {vdd} 1411n {vdd} {1411e-9+tedge} 0
+ 1413.5n 0 {1413.5e-9+tedge} {vdd} 1430n {vdd} {1430e-9+tedge} 0
+ 1432.5n 0 {1432.5e-9+tedge} {vdd} 1437.5n {vdd} {1437.5e-9+tedge} 0
+ 1440.5n 0 {1440.5e-9+tedge} {vdd} 1457n {vdd} {1457e-9+tedge} 0
+ 1459.5n 0 {1459.5e-9+tedge} {vdd} 1476n {vdd} {1476e-9+tedge} 0
+ 1478.5n 0 {1478.5e-9+tedge} {vdd} 1483.5n {vdd} {1483.5e-9+tedge} 0
+ 1486.5n 0 {1486.5e-9+tedge} {vdd} 1503n {vdd} {1503e-9+tedge} 0
+ 1505.5n 0 {1505.5e-9+tedge} {vdd} 1522n {vdd} {1522e-9+tedge} 0
+ 1524.5n 0 {1524.5e-9+tedge} {vdd} 1529.5n {vdd} {1529.5e-9+tedge} 0
+ 1532.5n 0 {1532.5e-9+tedge} {vdd} 1549n {vdd} {1549e-9+tedge} 0
+ 1551.5n 0 {1551.5e-9+tedge} {vdd} 1568n {vdd} {1568e-9+tedge} 0
+ 1570.5n 0 {1570.5e-9+tedge} {vdd} 1575.5n {vdd} {1575.5e-9+tedge} 0
+ 1578.5n 0 {1578.5e-9+tedge} {vdd} 1595n {vdd} {1595e-9+tedge} 0
+ 1597.5n 0 {1597.5e-9+tedge} {vdd} 1614n {vdd} {1614e-9+tedge} 0
+ 1616.5n 0 {1616.5e-9+tedge} {vdd} 1621.5n {vdd} {1621.5e-9+tedge} 0
+ 1624.5n 0 {1624.5e-9+tedge} {vdd} 1641n {vdd} {1641e-9+tedge} 0)
vsae sae_in 0 pwl(0 0
+ {43e-9+tsae} 0 {43e-9+tsae+tedge} {vdd} 48.5n {vdd} {48.5e-9+tedge} 0
+ {51e-9+tsae} 0 {51e-9+tsae+tedge} {vdd} 56.5n {vdd} {56.5e-9+tedge} 0
+ {97e-9+tsae} 0 {97e-9+tsae+tedge} {vdd} 102.5n {vdd} {102.5e-9+tedge} 0
+ {105e-9+tsae} 0 {105e-9+tsae+tedge} {vdd} 110.5n {vdd} {110.5e-9+tedge} 0
+ {151e-9+tsae} 0 {151e-9+tsae+tedge} {vdd} 156.5n {vdd} {156.5e-9+tedge} 0
+ {159e-9+tsae} 0 {159e-9+tsae+tedge} {vdd} 164.5n {vdd} {164.5e-9+tedge} 0
+ {205e-9+tsae} 0 {205e-9+tsae+tedge} {vdd} 210.5n {vdd} {210.5e-9+tedge} 0
+ {213e-9+tsae} 0 {213e-9+tsae+tedge} {vdd} 218.5n {vdd} {218.5e-9+tedge} 0
+ {259e-9+tsae} 0 {259e-9+tsae+tedge} {vdd} 264.5n {vdd} {264.5e-9+tedge} 0
+ {267e-9+tsae} 0 {267e-9+tsae+tedge} {vdd} 272.5n {vdd} {272.5e-9+tedge} 0
+ {313e-9+tsae} 0 {313e-9+tsae+tedge} {vdd} 318.5n {vdd} {318.5e-9+tedge} 0
+ {321e-9+tsae} 0 {321e-9+tsae+tedge} {vdd} 326.5n {vdd} {326.5e-9+tedge} 0
+ {367e-9+tsae} 0 {367e-9+tsae+tedge} {vdd} 372.5n {vdd} {372.5e-9+tedge} 0
+ {375e-9+tsae} 0 {375e-9+tsae+tedge} {vdd} 380.5n {vdd} {380.5e-9+tedge} 0
+ {421e-9+tsae} 0 {421e-9+tsae+tedge} {vdd} 426.5n {vdd} {426.5e-9+tedge} 0
+ {429e-9+tsae} 0 {429e-9+tsae+tedge} {vdd} 434.5n {vdd} {434.5e-9+tedge} 0
+ {475e-9+tsae} 0 {475e-9+tsae+tedge} {vdd} 480.5n {vdd} {480.5e-9+tedge} 0
+ {483e-9+tsae} 0 {483e-9+tsae+tedge} {vdd} 488.5n {vdd} {488.5e-9+tedge} 0
+ {529e-9+tsae} 0 {529e-9+tsae+tedge} {vdd} 534.5n {vdd} {534.5e-9+tedge} 0
+ {537e-9+tsae} 0 {537e-9+tsae+tedge} {vdd} 542.5n {vdd} {542.5e-9+tedge} 0
+ {583e-9+tsae} 0 {583e-9+tsae+tedge} {vdd} 588.5n {vdd} {588.5e-9+tedge} 0
+ {591e-9+tsae} 0 {591e-9+tsae+tedge} {vdd} 596.5n {vdd} {596.5e-9+tedge} 0
+ {637e-9+tsae} 0 {637e-9+tsae+tedge} {vdd} 642.5n {vdd} {642.5e-9+tedge} 0
+ {645e-9+tsae} 0 {645e-9+tsae+tedge} {vdd} 650.5n {vdd} {650.5e-9+tedge} 0
+ {691e-9+tsae} 0 {691e-9+tsae+tedge} {vdd} 696.5n {vdd} {696.5e-9+tedge} 0
+ {699e-9+tsae} 0 {699e-9+tsae+tedge} {vdd} 704.5n {vdd} {704.5e-9+tedge} 0
+ {745e-9+tsae} 0 {745e-9+tsae+tedge} {vdd} 750.5n {vdd} {750.5e-9+tedge} 0
+ {753e-9+tsae} 0 {753e-9+tsae+tedge} {vdd} 758.5n {vdd} {758.5e-9+tedge} 0
+ {799e-9+tsae} 0 {799e-9+tsae+tedge} {vdd} 804.5n {vdd} {804.5e-9+tedge} 0
+ {807e-9+tsae} 0 {807e-9+tsae+tedge} {vdd} 812.5n {vdd} {812.5e-9+tedge} 0
+ {853e-9+tsae} 0 {853e-9+tsae+tedge} {vdd} 858.5n {vdd} {858.5e-9+tedge} 0
+ {861e-9+tsae} 0 {861e-9+tsae+tedge} {vdd} 866.5n {vdd} {866.5e-9+tedge} 0
+ {926e-9+tsae} 0 {926e-9+tsae+tedge} {vdd} 931.5n {vdd} {931.5e-9+tedge} 0
+ {972e-9+tsae} 0 {972e-9+tsae+tedge} {vdd} 977.5n {vdd} {977.5e-9+tedge} 0
+ {1018e-9+tsae} 0 {1018e-9+tsae+tedge} {vdd} 1023.5n {vdd} {1023.5e-9+tedge} 0
+ {1064e-9+tsae} 0 {1064e-9+tsae+tedge} {vdd} 1069.5n {vdd} {1069.5e-9+tedge} 0
+ {1110e-9+tsae} 0 {1110e-9+tsae+tedge} {vdd} 1115.5n {vdd} {1115.5e-9+tedge} 0
+ {1156e-9+tsae} 0 {1156e-9+tsae+tedge} {vdd} 1161.5n {vdd} {1161.5e-9+tedge} 0
+ {1202e-9+tsae} 0 {1202e-9+tsae+tedge} {vdd} 1207.5n {vdd} {1207.5e-9+tedge} 0
+ {1248e-9+tsae} 0 {1248e-9+tsae+tedge} {vdd} 1253.5n {vdd} {1253.5e-9+tedge} 0
+ {1294e-9+tsae} 0 {1294e-9+tsae+tedge} {vdd} 1299.5n {vdd} {1299.5e-9+tedge} 0
+ {1340e-9+tsae} 0 {1340e-9+tsae+tedge} {vdd} 1345.5n {vdd} {1345.5e-9+tedge} 0
+ {1386e-9+tsae} 0 {1386e-9+tsae+tedge} {vdd} 1391.5n {vdd} {1391.5e-9+tedge} 0
+ {1432e-9+tsae} 0 {1432e-9+tsae+tedge} {vdd} 1437.5n {vdd} {1437.5e-9+tedge} 0
+ {1478e-9+tsae} 0 {1478e-9+tsae+tedge} {vdd} 1483.5n {vdd} {1483.5e-9+tedge} 0
+ {1524e-9+tsae} 0 {1524e-9+tsae+tedge} {vdd} 1529.5n {vdd} {1529.5e-9+tedge} 0
+ {1570e-9+tsae} 0 {1570e-9+tsae+tedge} {vdd} 1575.5n {vdd} {1575.5e-9+tedge} 0
+ {1616e-9+tsae} 0 {1616e-9+tsae+tedge} {vdd} 1621.5n {vdd} {1621.5e-9+tedge} 0)
vclamp clamp_in 0 0
vstren stren_in 0 {vdd}
xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2

* nominal code
.param b0 = {floor(code_nom/1) - 2*floor(code_nom/2)}
.param b1 = {floor(code_nom/2) - 2*floor(code_nom/4)}
.param b2 = {floor(code_nom/4) - 2*floor(code_nom/8)}
.param b3 = {floor(code_nom/8) - 2*floor(code_nom/16)}
.param b4 = {floor(code_nom/16) - 2*floor(code_nom/32)}
vcode0 code0_in 0 {b0*vdd}
vcode1 code1_in 0 {b1*vdd}
vcode2 code2_in 0 {b2*vdd}
vcode3 code3_in 0 {b3*vdd}
vcode4 code4_in 0 {b4*vdd}
xbcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbcode4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2

* write wordlines
vwwl0 wwl0_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 24.5n {vneg} {24.5e-9+tedge} {vdd} 39.5n {vdd} {39.5e-9+tedge} {vneg}
+ 59.5n {vneg} {59.5e-9+tedge} {vdd} 74.5n {vdd} {74.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 907.5n {vneg} {907.5e-9+tedge} {vdd} 922.5n {vdd} {922.5e-9+tedge} {vneg}
+ 934.5n {vneg} {934.5e-9+tedge} {vdd} 949.5n {vdd} {949.5e-9+tedge} {vneg})
rwwl0 wwl0_drive wwl0 300
vwwl1 wwl1_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 78.5n {vneg} {78.5e-9+tedge} {vdd} 93.5n {vdd} {93.5e-9+tedge} {vneg}
+ 113.5n {vneg} {113.5e-9+tedge} {vdd} 128.5n {vdd} {128.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 953.5n {vneg} {953.5e-9+tedge} {vdd} 968.5n {vdd} {968.5e-9+tedge} {vneg}
+ 980.5n {vneg} {980.5e-9+tedge} {vdd} 995.5n {vdd} {995.5e-9+tedge} {vneg})
rwwl1 wwl1_drive wwl1 300
vwwl2 wwl2_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 132.5n {vneg} {132.5e-9+tedge} {vdd} 147.5n {vdd} {147.5e-9+tedge} {vneg}
+ 167.5n {vneg} {167.5e-9+tedge} {vdd} 182.5n {vdd} {182.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 999.5n {vneg} {999.5e-9+tedge} {vdd} 1014.5n {vdd} {1014.5e-9+tedge} {vneg}
+ 1026.5n {vneg} {1026.5e-9+tedge} {vdd} 1041.5n {vdd} {1041.5e-9+tedge} {vneg})
rwwl2 wwl2_drive wwl2 300
vwwl3 wwl3_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 186.5n {vneg} {186.5e-9+tedge} {vdd} 201.5n {vdd} {201.5e-9+tedge} {vneg}
+ 221.5n {vneg} {221.5e-9+tedge} {vdd} 236.5n {vdd} {236.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1045.5n {vneg} {1045.5e-9+tedge} {vdd} 1060.5n {vdd} {1060.5e-9+tedge} {vneg}
+ 1072.5n {vneg} {1072.5e-9+tedge} {vdd} 1087.5n {vdd} {1087.5e-9+tedge} {vneg})
rwwl3 wwl3_drive wwl3 300
vwwl4 wwl4_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 240.5n {vneg} {240.5e-9+tedge} {vdd} 255.5n {vdd} {255.5e-9+tedge} {vneg}
+ 275.5n {vneg} {275.5e-9+tedge} {vdd} 290.5n {vdd} {290.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1091.5n {vneg} {1091.5e-9+tedge} {vdd} 1106.5n {vdd} {1106.5e-9+tedge} {vneg}
+ 1118.5n {vneg} {1118.5e-9+tedge} {vdd} 1133.5n {vdd} {1133.5e-9+tedge} {vneg})
rwwl4 wwl4_drive wwl4 300
vwwl5 wwl5_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 294.5n {vneg} {294.5e-9+tedge} {vdd} 309.5n {vdd} {309.5e-9+tedge} {vneg}
+ 329.5n {vneg} {329.5e-9+tedge} {vdd} 344.5n {vdd} {344.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1137.5n {vneg} {1137.5e-9+tedge} {vdd} 1152.5n {vdd} {1152.5e-9+tedge} {vneg}
+ 1164.5n {vneg} {1164.5e-9+tedge} {vdd} 1179.5n {vdd} {1179.5e-9+tedge} {vneg})
rwwl5 wwl5_drive wwl5 300
vwwl6 wwl6_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 348.5n {vneg} {348.5e-9+tedge} {vdd} 363.5n {vdd} {363.5e-9+tedge} {vneg}
+ 383.5n {vneg} {383.5e-9+tedge} {vdd} 398.5n {vdd} {398.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1183.5n {vneg} {1183.5e-9+tedge} {vdd} 1198.5n {vdd} {1198.5e-9+tedge} {vneg}
+ 1210.5n {vneg} {1210.5e-9+tedge} {vdd} 1225.5n {vdd} {1225.5e-9+tedge} {vneg})
rwwl6 wwl6_drive wwl6 300
vwwl7 wwl7_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 402.5n {vneg} {402.5e-9+tedge} {vdd} 417.5n {vdd} {417.5e-9+tedge} {vneg}
+ 437.5n {vneg} {437.5e-9+tedge} {vdd} 452.5n {vdd} {452.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1229.5n {vneg} {1229.5e-9+tedge} {vdd} 1244.5n {vdd} {1244.5e-9+tedge} {vneg}
+ 1256.5n {vneg} {1256.5e-9+tedge} {vdd} 1271.5n {vdd} {1271.5e-9+tedge} {vneg})
rwwl7 wwl7_drive wwl7 300
vwwl8 wwl8_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 456.5n {vneg} {456.5e-9+tedge} {vdd} 471.5n {vdd} {471.5e-9+tedge} {vneg}
+ 491.5n {vneg} {491.5e-9+tedge} {vdd} 506.5n {vdd} {506.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1275.5n {vneg} {1275.5e-9+tedge} {vdd} 1290.5n {vdd} {1290.5e-9+tedge} {vneg}
+ 1302.5n {vneg} {1302.5e-9+tedge} {vdd} 1317.5n {vdd} {1317.5e-9+tedge} {vneg})
rwwl8 wwl8_drive wwl8 300
vwwl9 wwl9_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 510.5n {vneg} {510.5e-9+tedge} {vdd} 525.5n {vdd} {525.5e-9+tedge} {vneg}
+ 545.5n {vneg} {545.5e-9+tedge} {vdd} 560.5n {vdd} {560.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1321.5n {vneg} {1321.5e-9+tedge} {vdd} 1336.5n {vdd} {1336.5e-9+tedge} {vneg}
+ 1348.5n {vneg} {1348.5e-9+tedge} {vdd} 1363.5n {vdd} {1363.5e-9+tedge} {vneg})
rwwl9 wwl9_drive wwl9 300
vwwl10 wwl10_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 564.5n {vneg} {564.5e-9+tedge} {vdd} 579.5n {vdd} {579.5e-9+tedge} {vneg}
+ 599.5n {vneg} {599.5e-9+tedge} {vdd} 614.5n {vdd} {614.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1367.5n {vneg} {1367.5e-9+tedge} {vdd} 1382.5n {vdd} {1382.5e-9+tedge} {vneg}
+ 1394.5n {vneg} {1394.5e-9+tedge} {vdd} 1409.5n {vdd} {1409.5e-9+tedge} {vneg})
rwwl10 wwl10_drive wwl10 300
vwwl11 wwl11_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 618.5n {vneg} {618.5e-9+tedge} {vdd} 633.5n {vdd} {633.5e-9+tedge} {vneg}
+ 653.5n {vneg} {653.5e-9+tedge} {vdd} 668.5n {vdd} {668.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1413.5n {vneg} {1413.5e-9+tedge} {vdd} 1428.5n {vdd} {1428.5e-9+tedge} {vneg}
+ 1440.5n {vneg} {1440.5e-9+tedge} {vdd} 1455.5n {vdd} {1455.5e-9+tedge} {vneg})
rwwl11 wwl11_drive wwl11 300
vwwl12 wwl12_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 672.5n {vneg} {672.5e-9+tedge} {vdd} 687.5n {vdd} {687.5e-9+tedge} {vneg}
+ 707.5n {vneg} {707.5e-9+tedge} {vdd} 722.5n {vdd} {722.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1459.5n {vneg} {1459.5e-9+tedge} {vdd} 1474.5n {vdd} {1474.5e-9+tedge} {vneg}
+ 1486.5n {vneg} {1486.5e-9+tedge} {vdd} 1501.5n {vdd} {1501.5e-9+tedge} {vneg})
rwwl12 wwl12_drive wwl12 300
vwwl13 wwl13_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 726.5n {vneg} {726.5e-9+tedge} {vdd} 741.5n {vdd} {741.5e-9+tedge} {vneg}
+ 761.5n {vneg} {761.5e-9+tedge} {vdd} 776.5n {vdd} {776.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1505.5n {vneg} {1505.5e-9+tedge} {vdd} 1520.5n {vdd} {1520.5e-9+tedge} {vneg}
+ 1532.5n {vneg} {1532.5e-9+tedge} {vdd} 1547.5n {vdd} {1547.5e-9+tedge} {vneg})
rwwl13 wwl13_drive wwl13 300
vwwl14 wwl14_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 780.5n {vneg} {780.5e-9+tedge} {vdd} 795.5n {vdd} {795.5e-9+tedge} {vneg}
+ 815.5n {vneg} {815.5e-9+tedge} {vdd} 830.5n {vdd} {830.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1551.5n {vneg} {1551.5e-9+tedge} {vdd} 1566.5n {vdd} {1566.5e-9+tedge} {vneg}
+ 1578.5n {vneg} {1578.5e-9+tedge} {vdd} 1593.5n {vdd} {1593.5e-9+tedge} {vneg})
rwwl14 wwl14_drive wwl14 300
vwwl15 wwl15_drive 0 pwl(0 {vneg}
+ 5.5n {vneg} {5.5e-9+tedge} {vdd} 20.5n {vdd} {20.5e-9+tedge} {vneg}
+ 834.5n {vneg} {834.5e-9+tedge} {vdd} 849.5n {vdd} {849.5e-9+tedge} {vneg}
+ 869.5n {vneg} {869.5e-9+tedge} {vdd} 884.5n {vdd} {884.5e-9+tedge} {vneg}
+ 888.5n {vneg} {888.5e-9+tedge} {vdd} 903.5n {vdd} {903.5e-9+tedge} {vneg}
+ 1597.5n {vneg} {1597.5e-9+tedge} {vdd} 1612.5n {vdd} {1612.5e-9+tedge} {vneg}
+ 1624.5n {vneg} {1624.5e-9+tedge} {vdd} 1639.5n {vdd} {1639.5e-9+tedge} {vneg})
rwwl15 wwl15_drive wwl15 300

* write data, low for twdata after the wordline opens and held trel past its fall
vwbl wbl_in 0 pwl(0 0
+ 10.5n 0 {10.5e-9+tedge} {vdd} 21n {vdd} {21e-9+tedge} 0
+ 64.5n 0 {64.5e-9+tedge} {vdd} 75n {vdd} {75e-9+tedge} 0
+ 118.5n 0 {118.5e-9+tedge} {vdd} 129n {vdd} {129e-9+tedge} 0
+ 172.5n 0 {172.5e-9+tedge} {vdd} 183n {vdd} {183e-9+tedge} 0
+ 226.5n 0 {226.5e-9+tedge} {vdd} 237n {vdd} {237e-9+tedge} 0
+ 280.5n 0 {280.5e-9+tedge} {vdd} 291n {vdd} {291e-9+tedge} 0
+ 334.5n 0 {334.5e-9+tedge} {vdd} 345n {vdd} {345e-9+tedge} 0
+ 388.5n 0 {388.5e-9+tedge} {vdd} 399n {vdd} {399e-9+tedge} 0
+ 442.5n 0 {442.5e-9+tedge} {vdd} 453n {vdd} {453e-9+tedge} 0
+ 496.5n 0 {496.5e-9+tedge} {vdd} 507n {vdd} {507e-9+tedge} 0
+ 550.5n 0 {550.5e-9+tedge} {vdd} 561n {vdd} {561e-9+tedge} 0
+ 604.5n 0 {604.5e-9+tedge} {vdd} 615n {vdd} {615e-9+tedge} 0
+ 658.5n 0 {658.5e-9+tedge} {vdd} 669n {vdd} {669e-9+tedge} 0
+ 712.5n 0 {712.5e-9+tedge} {vdd} 723n {vdd} {723e-9+tedge} 0
+ 766.5n 0 {766.5e-9+tedge} {vdd} 777n {vdd} {777e-9+tedge} 0
+ 820.5n 0 {820.5e-9+tedge} {vdd} 831n {vdd} {831e-9+tedge} 0
+ 874.5n 0 {874.5e-9+tedge} {vdd} 885n {vdd} {885e-9+tedge} 0
+ 912.5n 0 {912.5e-9+tedge} {vdd} 923n {vdd} {923e-9+tedge} 0
+ 958.5n 0 {958.5e-9+tedge} {vdd} 969n {vdd} {969e-9+tedge} 0
+ 1004.5n 0 {1004.5e-9+tedge} {vdd} 1015n {vdd} {1015e-9+tedge} 0
+ 1050.5n 0 {1050.5e-9+tedge} {vdd} 1061n {vdd} {1061e-9+tedge} 0
+ 1096.5n 0 {1096.5e-9+tedge} {vdd} 1107n {vdd} {1107e-9+tedge} 0
+ 1142.5n 0 {1142.5e-9+tedge} {vdd} 1153n {vdd} {1153e-9+tedge} 0
+ 1188.5n 0 {1188.5e-9+tedge} {vdd} 1199n {vdd} {1199e-9+tedge} 0
+ 1234.5n 0 {1234.5e-9+tedge} {vdd} 1245n {vdd} {1245e-9+tedge} 0
+ 1280.5n 0 {1280.5e-9+tedge} {vdd} 1291n {vdd} {1291e-9+tedge} 0
+ 1326.5n 0 {1326.5e-9+tedge} {vdd} 1337n {vdd} {1337e-9+tedge} 0
+ 1372.5n 0 {1372.5e-9+tedge} {vdd} 1383n {vdd} {1383e-9+tedge} 0
+ 1418.5n 0 {1418.5e-9+tedge} {vdd} 1429n {vdd} {1429e-9+tedge} 0
+ 1464.5n 0 {1464.5e-9+tedge} {vdd} 1475n {vdd} {1475e-9+tedge} 0
+ 1510.5n 0 {1510.5e-9+tedge} {vdd} 1521n {vdd} {1521e-9+tedge} 0
+ 1556.5n 0 {1556.5e-9+tedge} {vdd} 1567n {vdd} {1567e-9+tedge} 0
+ 1602.5n 0 {1602.5e-9+tedge} {vdd} 1613n {vdd} {1613e-9+tedge} 0)
vwblb wblb_in 0 pwl(0 0
+ 29.5n 0 {29.5e-9+tedge} {vdd} 40n {vdd} {40e-9+tedge} 0
+ 83.5n 0 {83.5e-9+tedge} {vdd} 94n {vdd} {94e-9+tedge} 0
+ 137.5n 0 {137.5e-9+tedge} {vdd} 148n {vdd} {148e-9+tedge} 0
+ 191.5n 0 {191.5e-9+tedge} {vdd} 202n {vdd} {202e-9+tedge} 0
+ 245.5n 0 {245.5e-9+tedge} {vdd} 256n {vdd} {256e-9+tedge} 0
+ 299.5n 0 {299.5e-9+tedge} {vdd} 310n {vdd} {310e-9+tedge} 0
+ 353.5n 0 {353.5e-9+tedge} {vdd} 364n {vdd} {364e-9+tedge} 0
+ 407.5n 0 {407.5e-9+tedge} {vdd} 418n {vdd} {418e-9+tedge} 0
+ 461.5n 0 {461.5e-9+tedge} {vdd} 472n {vdd} {472e-9+tedge} 0
+ 515.5n 0 {515.5e-9+tedge} {vdd} 526n {vdd} {526e-9+tedge} 0
+ 569.5n 0 {569.5e-9+tedge} {vdd} 580n {vdd} {580e-9+tedge} 0
+ 623.5n 0 {623.5e-9+tedge} {vdd} 634n {vdd} {634e-9+tedge} 0
+ 677.5n 0 {677.5e-9+tedge} {vdd} 688n {vdd} {688e-9+tedge} 0
+ 731.5n 0 {731.5e-9+tedge} {vdd} 742n {vdd} {742e-9+tedge} 0
+ 785.5n 0 {785.5e-9+tedge} {vdd} 796n {vdd} {796e-9+tedge} 0
+ 839.5n 0 {839.5e-9+tedge} {vdd} 850n {vdd} {850e-9+tedge} 0
+ 893.5n 0 {893.5e-9+tedge} {vdd} 904n {vdd} {904e-9+tedge} 0
+ 939.5n 0 {939.5e-9+tedge} {vdd} 950n {vdd} {950e-9+tedge} 0
+ 985.5n 0 {985.5e-9+tedge} {vdd} 996n {vdd} {996e-9+tedge} 0
+ 1031.5n 0 {1031.5e-9+tedge} {vdd} 1042n {vdd} {1042e-9+tedge} 0
+ 1077.5n 0 {1077.5e-9+tedge} {vdd} 1088n {vdd} {1088e-9+tedge} 0
+ 1123.5n 0 {1123.5e-9+tedge} {vdd} 1134n {vdd} {1134e-9+tedge} 0
+ 1169.5n 0 {1169.5e-9+tedge} {vdd} 1180n {vdd} {1180e-9+tedge} 0
+ 1215.5n 0 {1215.5e-9+tedge} {vdd} 1226n {vdd} {1226e-9+tedge} 0
+ 1261.5n 0 {1261.5e-9+tedge} {vdd} 1272n {vdd} {1272e-9+tedge} 0
+ 1307.5n 0 {1307.5e-9+tedge} {vdd} 1318n {vdd} {1318e-9+tedge} 0
+ 1353.5n 0 {1353.5e-9+tedge} {vdd} 1364n {vdd} {1364e-9+tedge} 0
+ 1399.5n 0 {1399.5e-9+tedge} {vdd} 1410n {vdd} {1410e-9+tedge} 0
+ 1445.5n 0 {1445.5e-9+tedge} {vdd} 1456n {vdd} {1456e-9+tedge} 0
+ 1491.5n 0 {1491.5e-9+tedge} {vdd} 1502n {vdd} {1502e-9+tedge} 0
+ 1537.5n 0 {1537.5e-9+tedge} {vdd} 1548n {vdd} {1548e-9+tedge} 0
+ 1583.5n 0 {1583.5e-9+tedge} {vdd} 1594n {vdd} {1594e-9+tedge} 0
+ 1629.5n 0 {1629.5e-9+tedge} {vdd} 1640n {vdd} {1640e-9+tedge} 0)
xbwbl wbl_in 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2
xbwblb wblb_in 0 0 vdd vdd wblb sky130_fd_sc_hd__buf_2

* read wordline selects, active low, through the wordline drivers of the macro; each row is
* loaded with its wire and the read-port gates of the 15 other columns
vrwl0 rwl0s 0 pwl(0 {vdd}
+ 51.5n {vdd} {51.5e-9+tedge} 0 56.5n 0 {56.5e-9+tedge} {vdd}
+ 97.5n {vdd} {97.5e-9+tedge} 0 102.5n 0 {102.5e-9+tedge} {vdd}
+ 926.5n {vdd} {926.5e-9+tedge} 0 931.5n 0 {931.5e-9+tedge} {vdd})
xbrwl0 rwl0s 0 0 vdd vdd rwl0b sky130_fd_sc_hd__buf_2
xdrv0 vdd 0 vneg rwl0b rwl0 puca_wldrv
crwl0 rwl0 0 30f
xgate0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl1 rwl1s 0 pwl(0 {vdd}
+ 105.5n {vdd} {105.5e-9+tedge} 0 110.5n 0 {110.5e-9+tedge} {vdd}
+ 151.5n {vdd} {151.5e-9+tedge} 0 156.5n 0 {156.5e-9+tedge} {vdd}
+ 972.5n {vdd} {972.5e-9+tedge} 0 977.5n 0 {977.5e-9+tedge} {vdd})
xbrwl1 rwl1s 0 0 vdd vdd rwl1b sky130_fd_sc_hd__buf_2
xdrv1 vdd 0 vneg rwl1b rwl1 puca_wldrv
crwl1 rwl1 0 30f
xgate1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl2 rwl2s 0 pwl(0 {vdd}
+ 159.5n {vdd} {159.5e-9+tedge} 0 164.5n 0 {164.5e-9+tedge} {vdd}
+ 205.5n {vdd} {205.5e-9+tedge} 0 210.5n 0 {210.5e-9+tedge} {vdd}
+ 1018.5n {vdd} {1018.5e-9+tedge} 0 1023.5n 0 {1023.5e-9+tedge} {vdd})
xbrwl2 rwl2s 0 0 vdd vdd rwl2b sky130_fd_sc_hd__buf_2
xdrv2 vdd 0 vneg rwl2b rwl2 puca_wldrv
crwl2 rwl2 0 30f
xgate2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl3 rwl3s 0 pwl(0 {vdd}
+ 213.5n {vdd} {213.5e-9+tedge} 0 218.5n 0 {218.5e-9+tedge} {vdd}
+ 259.5n {vdd} {259.5e-9+tedge} 0 264.5n 0 {264.5e-9+tedge} {vdd}
+ 1064.5n {vdd} {1064.5e-9+tedge} 0 1069.5n 0 {1069.5e-9+tedge} {vdd})
xbrwl3 rwl3s 0 0 vdd vdd rwl3b sky130_fd_sc_hd__buf_2
xdrv3 vdd 0 vneg rwl3b rwl3 puca_wldrv
crwl3 rwl3 0 30f
xgate3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl4 rwl4s 0 pwl(0 {vdd}
+ 267.5n {vdd} {267.5e-9+tedge} 0 272.5n 0 {272.5e-9+tedge} {vdd}
+ 313.5n {vdd} {313.5e-9+tedge} 0 318.5n 0 {318.5e-9+tedge} {vdd}
+ 1110.5n {vdd} {1110.5e-9+tedge} 0 1115.5n 0 {1115.5e-9+tedge} {vdd})
xbrwl4 rwl4s 0 0 vdd vdd rwl4b sky130_fd_sc_hd__buf_2
xdrv4 vdd 0 vneg rwl4b rwl4 puca_wldrv
crwl4 rwl4 0 30f
xgate4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl5 rwl5s 0 pwl(0 {vdd}
+ 321.5n {vdd} {321.5e-9+tedge} 0 326.5n 0 {326.5e-9+tedge} {vdd}
+ 367.5n {vdd} {367.5e-9+tedge} 0 372.5n 0 {372.5e-9+tedge} {vdd}
+ 1156.5n {vdd} {1156.5e-9+tedge} 0 1161.5n 0 {1161.5e-9+tedge} {vdd})
xbrwl5 rwl5s 0 0 vdd vdd rwl5b sky130_fd_sc_hd__buf_2
xdrv5 vdd 0 vneg rwl5b rwl5 puca_wldrv
crwl5 rwl5 0 30f
xgate5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl6 rwl6s 0 pwl(0 {vdd}
+ 375.5n {vdd} {375.5e-9+tedge} 0 380.5n 0 {380.5e-9+tedge} {vdd}
+ 421.5n {vdd} {421.5e-9+tedge} 0 426.5n 0 {426.5e-9+tedge} {vdd}
+ 1202.5n {vdd} {1202.5e-9+tedge} 0 1207.5n 0 {1207.5e-9+tedge} {vdd})
xbrwl6 rwl6s 0 0 vdd vdd rwl6b sky130_fd_sc_hd__buf_2
xdrv6 vdd 0 vneg rwl6b rwl6 puca_wldrv
crwl6 rwl6 0 30f
xgate6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl7 rwl7s 0 pwl(0 {vdd}
+ 429.5n {vdd} {429.5e-9+tedge} 0 434.5n 0 {434.5e-9+tedge} {vdd}
+ 475.5n {vdd} {475.5e-9+tedge} 0 480.5n 0 {480.5e-9+tedge} {vdd}
+ 1248.5n {vdd} {1248.5e-9+tedge} 0 1253.5n 0 {1253.5e-9+tedge} {vdd})
xbrwl7 rwl7s 0 0 vdd vdd rwl7b sky130_fd_sc_hd__buf_2
xdrv7 vdd 0 vneg rwl7b rwl7 puca_wldrv
crwl7 rwl7 0 30f
xgate7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl8 rwl8s 0 pwl(0 {vdd}
+ 483.5n {vdd} {483.5e-9+tedge} 0 488.5n 0 {488.5e-9+tedge} {vdd}
+ 529.5n {vdd} {529.5e-9+tedge} 0 534.5n 0 {534.5e-9+tedge} {vdd}
+ 1294.5n {vdd} {1294.5e-9+tedge} 0 1299.5n 0 {1299.5e-9+tedge} {vdd})
xbrwl8 rwl8s 0 0 vdd vdd rwl8b sky130_fd_sc_hd__buf_2
xdrv8 vdd 0 vneg rwl8b rwl8 puca_wldrv
crwl8 rwl8 0 30f
xgate8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl9 rwl9s 0 pwl(0 {vdd}
+ 537.5n {vdd} {537.5e-9+tedge} 0 542.5n 0 {542.5e-9+tedge} {vdd}
+ 583.5n {vdd} {583.5e-9+tedge} 0 588.5n 0 {588.5e-9+tedge} {vdd}
+ 1340.5n {vdd} {1340.5e-9+tedge} 0 1345.5n 0 {1345.5e-9+tedge} {vdd})
xbrwl9 rwl9s 0 0 vdd vdd rwl9b sky130_fd_sc_hd__buf_2
xdrv9 vdd 0 vneg rwl9b rwl9 puca_wldrv
crwl9 rwl9 0 30f
xgate9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl10 rwl10s 0 pwl(0 {vdd}
+ 591.5n {vdd} {591.5e-9+tedge} 0 596.5n 0 {596.5e-9+tedge} {vdd}
+ 637.5n {vdd} {637.5e-9+tedge} 0 642.5n 0 {642.5e-9+tedge} {vdd}
+ 1386.5n {vdd} {1386.5e-9+tedge} 0 1391.5n 0 {1391.5e-9+tedge} {vdd})
xbrwl10 rwl10s 0 0 vdd vdd rwl10b sky130_fd_sc_hd__buf_2
xdrv10 vdd 0 vneg rwl10b rwl10 puca_wldrv
crwl10 rwl10 0 30f
xgate10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl11 rwl11s 0 pwl(0 {vdd}
+ 645.5n {vdd} {645.5e-9+tedge} 0 650.5n 0 {650.5e-9+tedge} {vdd}
+ 691.5n {vdd} {691.5e-9+tedge} 0 696.5n 0 {696.5e-9+tedge} {vdd}
+ 1432.5n {vdd} {1432.5e-9+tedge} 0 1437.5n 0 {1437.5e-9+tedge} {vdd})
xbrwl11 rwl11s 0 0 vdd vdd rwl11b sky130_fd_sc_hd__buf_2
xdrv11 vdd 0 vneg rwl11b rwl11 puca_wldrv
crwl11 rwl11 0 30f
xgate11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl12 rwl12s 0 pwl(0 {vdd}
+ 699.5n {vdd} {699.5e-9+tedge} 0 704.5n 0 {704.5e-9+tedge} {vdd}
+ 745.5n {vdd} {745.5e-9+tedge} 0 750.5n 0 {750.5e-9+tedge} {vdd}
+ 1478.5n {vdd} {1478.5e-9+tedge} 0 1483.5n 0 {1483.5e-9+tedge} {vdd})
xbrwl12 rwl12s 0 0 vdd vdd rwl12b sky130_fd_sc_hd__buf_2
xdrv12 vdd 0 vneg rwl12b rwl12 puca_wldrv
crwl12 rwl12 0 30f
xgate12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl13 rwl13s 0 pwl(0 {vdd}
+ 753.5n {vdd} {753.5e-9+tedge} 0 758.5n 0 {758.5e-9+tedge} {vdd}
+ 799.5n {vdd} {799.5e-9+tedge} 0 804.5n 0 {804.5e-9+tedge} {vdd}
+ 1524.5n {vdd} {1524.5e-9+tedge} 0 1529.5n 0 {1529.5e-9+tedge} {vdd})
xbrwl13 rwl13s 0 0 vdd vdd rwl13b sky130_fd_sc_hd__buf_2
xdrv13 vdd 0 vneg rwl13b rwl13 puca_wldrv
crwl13 rwl13 0 30f
xgate13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl14 rwl14s 0 pwl(0 {vdd}
+ 807.5n {vdd} {807.5e-9+tedge} 0 812.5n 0 {812.5e-9+tedge} {vdd}
+ 853.5n {vdd} {853.5e-9+tedge} 0 858.5n 0 {858.5e-9+tedge} {vdd}
+ 1570.5n {vdd} {1570.5e-9+tedge} 0 1575.5n 0 {1575.5e-9+tedge} {vdd})
xbrwl14 rwl14s 0 0 vdd vdd rwl14b sky130_fd_sc_hd__buf_2
xdrv14 vdd 0 vneg rwl14b rwl14 puca_wldrv
crwl14 rwl14 0 30f
xgate14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
vrwl15 rwl15s 0 pwl(0 {vdd}
+ 43.5n {vdd} {43.5e-9+tedge} 0 48.5n 0 {48.5e-9+tedge} {vdd}
+ 861.5n {vdd} {861.5e-9+tedge} 0 866.5n 0 {866.5e-9+tedge} {vdd}
+ 1616.5n {vdd} {1616.5e-9+tedge} 0 1621.5n 0 {1621.5e-9+tedge} {vdd})
xbrwl15 rwl15s 0 0 vdd vdd rwl15b sky130_fd_sc_hd__buf_2
xdrv15 vdd 0 vneg rwl15b rwl15 puca_wldrv
crwl15 rwl15 0 30f
xgate15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0

* column
xc0 wwl0 rwl0 wbl wblb rbl vdd 0 puca_bitcell
xc1 wwl1 rwl1 wbl wblb rbl vdd 0 puca_bitcell
xc2 wwl2 rwl2 wbl wblb rbl vdd 0 puca_bitcell
xc3 wwl3 rwl3 wbl wblb rbl vdd 0 puca_bitcell
xc4 wwl4 rwl4 wbl wblb rbl vdd 0 puca_bitcell
xc5 wwl5 rwl5 wbl wblb rbl vdd 0 puca_bitcell
xc6 wwl6 rwl6 wbl wblb rbl vdd 0 puca_bitcell
xc7 wwl7 rwl7 wbl wblb rbl vdd 0 puca_bitcell
xc8 wwl8 rwl8 wbl wblb rbl vdd 0 puca_bitcell
xc9 wwl9 rwl9 wbl wblb rbl vdd 0 puca_bitcell
xc10 wwl10 rwl10 wbl wblb rbl vdd 0 puca_bitcell
xc11 wwl11 rwl11 wbl wblb rbl vdd 0 puca_bitcell
xc12 wwl12 rwl12 wbl wblb rbl vdd 0 puca_bitcell
xc13 wwl13 rwl13 wbl wblb rbl vdd 0 puca_bitcell
xc14 wwl14 rwl14 wbl wblb rbl vdd 0 puca_bitcell
xc15 wwl15 rwl15 wbl wblb rbl vdd 0 puca_bitcell
* rbl wire, an estimate for 16 rows of metal 2
crbl rbl 0 20f

* read path
xsense vdd 0 rbl vref sae pre_b clamp q puca_sense
xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref
xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1

* the 15 other latches of the macro on vref, strobed with this one, their bitlines precharged
xload1 vdd 0 rbl_other vref sae pre_b clamp q_other1 puca_sense
xload2 vdd 0 rbl_other vref sae pre_b clamp q_other2 puca_sense
xload3 vdd 0 rbl_other vref sae pre_b clamp q_other3 puca_sense
xload4 vdd 0 rbl_other vref sae pre_b clamp q_other4 puca_sense
xload5 vdd 0 rbl_other vref sae pre_b clamp q_other5 puca_sense
xload6 vdd 0 rbl_other vref sae pre_b clamp q_other6 puca_sense
xload7 vdd 0 rbl_other vref sae pre_b clamp q_other7 puca_sense
xload8 vdd 0 rbl_other vref sae pre_b clamp q_other8 puca_sense
xload9 vdd 0 rbl_other vref sae pre_b clamp q_other9 puca_sense
xload10 vdd 0 rbl_other vref sae pre_b clamp q_other10 puca_sense
xload11 vdd 0 rbl_other vref sae pre_b clamp q_other11 puca_sense
xload12 vdd 0 rbl_other vref sae pre_b clamp q_other12 puca_sense
xload13 vdd 0 rbl_other vref sae pre_b clamp q_other13 puca_sense
xload14 vdd 0 rbl_other vref sae pre_b clamp q_other14 puca_sense
xload15 vdd 0 rbl_other vref sae pre_b clamp q_other15 puca_sense
crbl_other rbl_other 0 750f

* every cell starts at 0, so the first write flips it
.nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}
+ v(xc0.q)=0 v(xc0.qb)={vdd}
+ v(xc1.q)=0 v(xc1.qb)={vdd}
+ v(xc2.q)=0 v(xc2.qb)={vdd}
+ v(xc3.q)=0 v(xc3.qb)={vdd}
+ v(xc4.q)=0 v(xc4.qb)={vdd}
+ v(xc5.q)=0 v(xc5.qb)={vdd}
+ v(xc6.q)=0 v(xc6.qb)={vdd}
+ v(xc7.q)=0 v(xc7.qb)={vdd}
+ v(xc8.q)=0 v(xc8.qb)={vdd}
+ v(xc9.q)=0 v(xc9.qb)={vdd}
+ v(xc10.q)=0 v(xc10.qb)={vdd}
+ v(xc11.q)=0 v(xc11.qb)={vdd}
+ v(xc12.q)=0 v(xc12.qb)={vdd}
+ v(xc13.q)=0 v(xc13.qb)={vdd}
+ v(xc14.q)=0 v(xc14.qb)={vdd}
+ v(xc15.q)=0 v(xc15.qb)={vdd}
.tran 1n 1644n
.save v(q) v(rbl) v(vref)

.control
run
let half = vdd / 2
let step = vdd / 36

* reads: strobe time, end of cycle (ns) and expected bit
compose strobes values 43 51 97 105 151 159 205 213 259 267 313 321 367 375 421 429 475 483 529 537 583 591 637 645 691 699 745 753 799 807 853 861 926 972 1018 1064 1110 1156 1202 1248 1294 1340 1386 1432 1478 1524 1570 1616
compose ends values 50.5 58.5 104.5 112.5 158.5 166.5 212.5 220.5 266.5 274.5 320.5 328.5 374.5 382.5 428.5 436.5 482.5 490.5 536.5 544.5 590.5 598.5 644.5 652.5 698.5 706.5 752.5 760.5 806.5 814.5 860.5 868.5 933.5 979.5 1025.5 1071.5 1117.5 1163.5 1209.5 1255.5 1301.5 1347.5 1393.5 1439.5 1485.5 1531.5 1577.5 1623.5
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1

* Q at the end of each read cycle, RBL and VREF at the strobe
* a read whose measure fails keeps -99 and counts as an error
let errors = 0
let margin = vdd
let i = 0
while i < length(expected)
  let ts = ends[i] * 1e-9
  let q_end = -99
  meas tran q_end find v(q) at=$&ts
  if q_end < -1
    let errors = errors + 1
  else
    let errors = errors + abs(expected[i] - (q_end gt half))
  end
  let ts = strobes[i] * 1e-9 + tsae
  meas tran rbl_strobe find v(rbl) at=$&ts
  meas tran vref_strobe find v(vref) at=$&ts
  let side = (vref_strobe - rbl_strobe) * (2 * expected[i] - 1)
  if side < margin
    let margin = side
  end
  let i = i + 1
end

let margin_mv = margin * 1000
let margin_codes = margin / step
echo "errors = $&errors"
echo "margin = $&margin_mv"
echo "margin_codes = $&margin_codes"
.endc
.end
