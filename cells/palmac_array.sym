v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 2360 100 2360 {}
L 4 -100 -10 -100 2360 {}
L 4 100 -10 100 2360 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vcm dir=in}
T {vcm} -95 4 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=x_p dir=inout}
T {x_p} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=x_n dir=inout}
T {x_n} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=outp dir=inout}
T {outp} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=outn dir=inout}
T {outn} 95 64 0 1 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=phi1e dir=in}
T {phi1e} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=phi2e dir=in}
T {phi2e} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=rst dir=in}
T {rst} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=rstb dir=in}
T {rstb} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=inp0 dir=in}
T {inp0} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=inp1 dir=in}
T {inp1} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=inp2 dir=in}
T {inp2} -95 144 0 0 0.2 0.2 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=inp3 dir=in}
T {inp3} -95 164 0 0 0.2 0.2 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=inp4 dir=in}
T {inp4} -95 184 0 0 0.2 0.2 {}
L 7 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=inp5 dir=in}
T {inp5} -95 204 0 0 0.2 0.2 {}
L 7 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=inp6 dir=in}
T {inp6} -95 224 0 0 0.2 0.2 {}
L 7 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=inp7 dir=in}
T {inp7} -95 244 0 0 0.2 0.2 {}
L 7 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=inn0 dir=in}
T {inn0} -95 264 0 0 0.2 0.2 {}
L 7 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=inn1 dir=in}
T {inn1} -95 284 0 0 0.2 0.2 {}
L 7 -120 310 -100 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=inn2 dir=in}
T {inn2} -95 304 0 0 0.2 0.2 {}
L 7 -120 330 -100 330 {}
B 5 -122.5 327.5 -117.5 332.5 {name=inn3 dir=in}
T {inn3} -95 324 0 0 0.2 0.2 {}
L 7 -120 350 -100 350 {}
B 5 -122.5 347.5 -117.5 352.5 {name=inn4 dir=in}
T {inn4} -95 344 0 0 0.2 0.2 {}
L 7 -120 370 -100 370 {}
B 5 -122.5 367.5 -117.5 372.5 {name=inn5 dir=in}
T {inn5} -95 364 0 0 0.2 0.2 {}
L 7 -120 390 -100 390 {}
B 5 -122.5 387.5 -117.5 392.5 {name=inn6 dir=in}
T {inn6} -95 384 0 0 0.2 0.2 {}
L 7 -120 410 -100 410 {}
B 5 -122.5 407.5 -117.5 412.5 {name=inn7 dir=in}
T {inn7} -95 404 0 0 0.2 0.2 {}
L 7 -120 430 -100 430 {}
B 5 -122.5 427.5 -117.5 432.5 {name=thru0_0 dir=in}
T {thru0_0} -95 424 0 0 0.2 0.2 {}
L 7 -120 450 -100 450 {}
B 5 -122.5 447.5 -117.5 452.5 {name=thru0b_0 dir=in}
T {thru0b_0} -95 444 0 0 0.2 0.2 {}
L 7 -120 470 -100 470 {}
B 5 -122.5 467.5 -117.5 472.5 {name=cross0_0 dir=in}
T {cross0_0} -95 464 0 0 0.2 0.2 {}
L 7 -120 490 -100 490 {}
B 5 -122.5 487.5 -117.5 492.5 {name=cross0b_0 dir=in}
T {cross0b_0} -95 484 0 0 0.2 0.2 {}
L 7 -120 510 -100 510 {}
B 5 -122.5 507.5 -117.5 512.5 {name=park0_0 dir=in}
T {park0_0} -95 504 0 0 0.2 0.2 {}
L 7 -120 530 -100 530 {}
B 5 -122.5 527.5 -117.5 532.5 {name=park0b_0 dir=in}
T {park0b_0} -95 524 0 0 0.2 0.2 {}
L 7 -120 550 -100 550 {}
B 5 -122.5 547.5 -117.5 552.5 {name=thru1_0 dir=in}
T {thru1_0} -95 544 0 0 0.2 0.2 {}
L 7 -120 570 -100 570 {}
B 5 -122.5 567.5 -117.5 572.5 {name=thru1b_0 dir=in}
T {thru1b_0} -95 564 0 0 0.2 0.2 {}
L 7 -120 590 -100 590 {}
B 5 -122.5 587.5 -117.5 592.5 {name=cross1_0 dir=in}
T {cross1_0} -95 584 0 0 0.2 0.2 {}
L 7 -120 610 -100 610 {}
B 5 -122.5 607.5 -117.5 612.5 {name=cross1b_0 dir=in}
T {cross1b_0} -95 604 0 0 0.2 0.2 {}
L 7 -120 630 -100 630 {}
B 5 -122.5 627.5 -117.5 632.5 {name=park1_0 dir=in}
T {park1_0} -95 624 0 0 0.2 0.2 {}
L 7 -120 650 -100 650 {}
B 5 -122.5 647.5 -117.5 652.5 {name=park1b_0 dir=in}
T {park1b_0} -95 644 0 0 0.2 0.2 {}
L 7 -120 670 -100 670 {}
B 5 -122.5 667.5 -117.5 672.5 {name=thru0_1 dir=in}
T {thru0_1} -95 664 0 0 0.2 0.2 {}
L 7 -120 690 -100 690 {}
B 5 -122.5 687.5 -117.5 692.5 {name=thru0b_1 dir=in}
T {thru0b_1} -95 684 0 0 0.2 0.2 {}
L 7 -120 710 -100 710 {}
B 5 -122.5 707.5 -117.5 712.5 {name=cross0_1 dir=in}
T {cross0_1} -95 704 0 0 0.2 0.2 {}
L 7 -120 730 -100 730 {}
B 5 -122.5 727.5 -117.5 732.5 {name=cross0b_1 dir=in}
T {cross0b_1} -95 724 0 0 0.2 0.2 {}
L 7 -120 750 -100 750 {}
B 5 -122.5 747.5 -117.5 752.5 {name=park0_1 dir=in}
T {park0_1} -95 744 0 0 0.2 0.2 {}
L 7 -120 770 -100 770 {}
B 5 -122.5 767.5 -117.5 772.5 {name=park0b_1 dir=in}
T {park0b_1} -95 764 0 0 0.2 0.2 {}
L 7 -120 790 -100 790 {}
B 5 -122.5 787.5 -117.5 792.5 {name=thru1_1 dir=in}
T {thru1_1} -95 784 0 0 0.2 0.2 {}
L 7 -120 810 -100 810 {}
B 5 -122.5 807.5 -117.5 812.5 {name=thru1b_1 dir=in}
T {thru1b_1} -95 804 0 0 0.2 0.2 {}
L 7 -120 830 -100 830 {}
B 5 -122.5 827.5 -117.5 832.5 {name=cross1_1 dir=in}
T {cross1_1} -95 824 0 0 0.2 0.2 {}
L 7 -120 850 -100 850 {}
B 5 -122.5 847.5 -117.5 852.5 {name=cross1b_1 dir=in}
T {cross1b_1} -95 844 0 0 0.2 0.2 {}
L 7 -120 870 -100 870 {}
B 5 -122.5 867.5 -117.5 872.5 {name=park1_1 dir=in}
T {park1_1} -95 864 0 0 0.2 0.2 {}
L 7 -120 890 -100 890 {}
B 5 -122.5 887.5 -117.5 892.5 {name=park1b_1 dir=in}
T {park1b_1} -95 884 0 0 0.2 0.2 {}
L 7 -120 910 -100 910 {}
B 5 -122.5 907.5 -117.5 912.5 {name=thru0_2 dir=in}
T {thru0_2} -95 904 0 0 0.2 0.2 {}
L 7 -120 930 -100 930 {}
B 5 -122.5 927.5 -117.5 932.5 {name=thru0b_2 dir=in}
T {thru0b_2} -95 924 0 0 0.2 0.2 {}
L 7 -120 950 -100 950 {}
B 5 -122.5 947.5 -117.5 952.5 {name=cross0_2 dir=in}
T {cross0_2} -95 944 0 0 0.2 0.2 {}
L 7 -120 970 -100 970 {}
B 5 -122.5 967.5 -117.5 972.5 {name=cross0b_2 dir=in}
T {cross0b_2} -95 964 0 0 0.2 0.2 {}
L 7 -120 990 -100 990 {}
B 5 -122.5 987.5 -117.5 992.5 {name=park0_2 dir=in}
T {park0_2} -95 984 0 0 0.2 0.2 {}
L 7 -120 1010 -100 1010 {}
B 5 -122.5 1007.5 -117.5 1012.5 {name=park0b_2 dir=in}
T {park0b_2} -95 1004 0 0 0.2 0.2 {}
L 7 -120 1030 -100 1030 {}
B 5 -122.5 1027.5 -117.5 1032.5 {name=thru1_2 dir=in}
T {thru1_2} -95 1024 0 0 0.2 0.2 {}
L 7 -120 1050 -100 1050 {}
B 5 -122.5 1047.5 -117.5 1052.5 {name=thru1b_2 dir=in}
T {thru1b_2} -95 1044 0 0 0.2 0.2 {}
L 7 -120 1070 -100 1070 {}
B 5 -122.5 1067.5 -117.5 1072.5 {name=cross1_2 dir=in}
T {cross1_2} -95 1064 0 0 0.2 0.2 {}
L 7 -120 1090 -100 1090 {}
B 5 -122.5 1087.5 -117.5 1092.5 {name=cross1b_2 dir=in}
T {cross1b_2} -95 1084 0 0 0.2 0.2 {}
L 7 -120 1110 -100 1110 {}
B 5 -122.5 1107.5 -117.5 1112.5 {name=park1_2 dir=in}
T {park1_2} -95 1104 0 0 0.2 0.2 {}
L 7 -120 1130 -100 1130 {}
B 5 -122.5 1127.5 -117.5 1132.5 {name=park1b_2 dir=in}
T {park1b_2} -95 1124 0 0 0.2 0.2 {}
L 7 -120 1150 -100 1150 {}
B 5 -122.5 1147.5 -117.5 1152.5 {name=thru0_3 dir=in}
T {thru0_3} -95 1144 0 0 0.2 0.2 {}
L 7 -120 1170 -100 1170 {}
B 5 -122.5 1167.5 -117.5 1172.5 {name=thru0b_3 dir=in}
T {thru0b_3} -95 1164 0 0 0.2 0.2 {}
L 7 -120 1190 -100 1190 {}
B 5 -122.5 1187.5 -117.5 1192.5 {name=cross0_3 dir=in}
T {cross0_3} -95 1184 0 0 0.2 0.2 {}
L 7 -120 1210 -100 1210 {}
B 5 -122.5 1207.5 -117.5 1212.5 {name=cross0b_3 dir=in}
T {cross0b_3} -95 1204 0 0 0.2 0.2 {}
L 7 -120 1230 -100 1230 {}
B 5 -122.5 1227.5 -117.5 1232.5 {name=park0_3 dir=in}
T {park0_3} -95 1224 0 0 0.2 0.2 {}
L 7 -120 1250 -100 1250 {}
B 5 -122.5 1247.5 -117.5 1252.5 {name=park0b_3 dir=in}
T {park0b_3} -95 1244 0 0 0.2 0.2 {}
L 7 -120 1270 -100 1270 {}
B 5 -122.5 1267.5 -117.5 1272.5 {name=thru1_3 dir=in}
T {thru1_3} -95 1264 0 0 0.2 0.2 {}
L 7 -120 1290 -100 1290 {}
B 5 -122.5 1287.5 -117.5 1292.5 {name=thru1b_3 dir=in}
T {thru1b_3} -95 1284 0 0 0.2 0.2 {}
L 7 -120 1310 -100 1310 {}
B 5 -122.5 1307.5 -117.5 1312.5 {name=cross1_3 dir=in}
T {cross1_3} -95 1304 0 0 0.2 0.2 {}
L 7 -120 1330 -100 1330 {}
B 5 -122.5 1327.5 -117.5 1332.5 {name=cross1b_3 dir=in}
T {cross1b_3} -95 1324 0 0 0.2 0.2 {}
L 7 -120 1350 -100 1350 {}
B 5 -122.5 1347.5 -117.5 1352.5 {name=park1_3 dir=in}
T {park1_3} -95 1344 0 0 0.2 0.2 {}
L 7 -120 1370 -100 1370 {}
B 5 -122.5 1367.5 -117.5 1372.5 {name=park1b_3 dir=in}
T {park1b_3} -95 1364 0 0 0.2 0.2 {}
L 7 -120 1390 -100 1390 {}
B 5 -122.5 1387.5 -117.5 1392.5 {name=thru0_4 dir=in}
T {thru0_4} -95 1384 0 0 0.2 0.2 {}
L 7 -120 1410 -100 1410 {}
B 5 -122.5 1407.5 -117.5 1412.5 {name=thru0b_4 dir=in}
T {thru0b_4} -95 1404 0 0 0.2 0.2 {}
L 7 -120 1430 -100 1430 {}
B 5 -122.5 1427.5 -117.5 1432.5 {name=cross0_4 dir=in}
T {cross0_4} -95 1424 0 0 0.2 0.2 {}
L 7 -120 1450 -100 1450 {}
B 5 -122.5 1447.5 -117.5 1452.5 {name=cross0b_4 dir=in}
T {cross0b_4} -95 1444 0 0 0.2 0.2 {}
L 7 -120 1470 -100 1470 {}
B 5 -122.5 1467.5 -117.5 1472.5 {name=park0_4 dir=in}
T {park0_4} -95 1464 0 0 0.2 0.2 {}
L 7 -120 1490 -100 1490 {}
B 5 -122.5 1487.5 -117.5 1492.5 {name=park0b_4 dir=in}
T {park0b_4} -95 1484 0 0 0.2 0.2 {}
L 7 -120 1510 -100 1510 {}
B 5 -122.5 1507.5 -117.5 1512.5 {name=thru1_4 dir=in}
T {thru1_4} -95 1504 0 0 0.2 0.2 {}
L 7 -120 1530 -100 1530 {}
B 5 -122.5 1527.5 -117.5 1532.5 {name=thru1b_4 dir=in}
T {thru1b_4} -95 1524 0 0 0.2 0.2 {}
L 7 -120 1550 -100 1550 {}
B 5 -122.5 1547.5 -117.5 1552.5 {name=cross1_4 dir=in}
T {cross1_4} -95 1544 0 0 0.2 0.2 {}
L 7 -120 1570 -100 1570 {}
B 5 -122.5 1567.5 -117.5 1572.5 {name=cross1b_4 dir=in}
T {cross1b_4} -95 1564 0 0 0.2 0.2 {}
L 7 -120 1590 -100 1590 {}
B 5 -122.5 1587.5 -117.5 1592.5 {name=park1_4 dir=in}
T {park1_4} -95 1584 0 0 0.2 0.2 {}
L 7 -120 1610 -100 1610 {}
B 5 -122.5 1607.5 -117.5 1612.5 {name=park1b_4 dir=in}
T {park1b_4} -95 1604 0 0 0.2 0.2 {}
L 7 -120 1630 -100 1630 {}
B 5 -122.5 1627.5 -117.5 1632.5 {name=thru0_5 dir=in}
T {thru0_5} -95 1624 0 0 0.2 0.2 {}
L 7 -120 1650 -100 1650 {}
B 5 -122.5 1647.5 -117.5 1652.5 {name=thru0b_5 dir=in}
T {thru0b_5} -95 1644 0 0 0.2 0.2 {}
L 7 -120 1670 -100 1670 {}
B 5 -122.5 1667.5 -117.5 1672.5 {name=cross0_5 dir=in}
T {cross0_5} -95 1664 0 0 0.2 0.2 {}
L 7 -120 1690 -100 1690 {}
B 5 -122.5 1687.5 -117.5 1692.5 {name=cross0b_5 dir=in}
T {cross0b_5} -95 1684 0 0 0.2 0.2 {}
L 7 -120 1710 -100 1710 {}
B 5 -122.5 1707.5 -117.5 1712.5 {name=park0_5 dir=in}
T {park0_5} -95 1704 0 0 0.2 0.2 {}
L 7 -120 1730 -100 1730 {}
B 5 -122.5 1727.5 -117.5 1732.5 {name=park0b_5 dir=in}
T {park0b_5} -95 1724 0 0 0.2 0.2 {}
L 7 -120 1750 -100 1750 {}
B 5 -122.5 1747.5 -117.5 1752.5 {name=thru1_5 dir=in}
T {thru1_5} -95 1744 0 0 0.2 0.2 {}
L 7 -120 1770 -100 1770 {}
B 5 -122.5 1767.5 -117.5 1772.5 {name=thru1b_5 dir=in}
T {thru1b_5} -95 1764 0 0 0.2 0.2 {}
L 7 -120 1790 -100 1790 {}
B 5 -122.5 1787.5 -117.5 1792.5 {name=cross1_5 dir=in}
T {cross1_5} -95 1784 0 0 0.2 0.2 {}
L 7 -120 1810 -100 1810 {}
B 5 -122.5 1807.5 -117.5 1812.5 {name=cross1b_5 dir=in}
T {cross1b_5} -95 1804 0 0 0.2 0.2 {}
L 7 -120 1830 -100 1830 {}
B 5 -122.5 1827.5 -117.5 1832.5 {name=park1_5 dir=in}
T {park1_5} -95 1824 0 0 0.2 0.2 {}
L 7 -120 1850 -100 1850 {}
B 5 -122.5 1847.5 -117.5 1852.5 {name=park1b_5 dir=in}
T {park1b_5} -95 1844 0 0 0.2 0.2 {}
L 7 -120 1870 -100 1870 {}
B 5 -122.5 1867.5 -117.5 1872.5 {name=thru0_6 dir=in}
T {thru0_6} -95 1864 0 0 0.2 0.2 {}
L 7 -120 1890 -100 1890 {}
B 5 -122.5 1887.5 -117.5 1892.5 {name=thru0b_6 dir=in}
T {thru0b_6} -95 1884 0 0 0.2 0.2 {}
L 7 -120 1910 -100 1910 {}
B 5 -122.5 1907.5 -117.5 1912.5 {name=cross0_6 dir=in}
T {cross0_6} -95 1904 0 0 0.2 0.2 {}
L 7 -120 1930 -100 1930 {}
B 5 -122.5 1927.5 -117.5 1932.5 {name=cross0b_6 dir=in}
T {cross0b_6} -95 1924 0 0 0.2 0.2 {}
L 7 -120 1950 -100 1950 {}
B 5 -122.5 1947.5 -117.5 1952.5 {name=park0_6 dir=in}
T {park0_6} -95 1944 0 0 0.2 0.2 {}
L 7 -120 1970 -100 1970 {}
B 5 -122.5 1967.5 -117.5 1972.5 {name=park0b_6 dir=in}
T {park0b_6} -95 1964 0 0 0.2 0.2 {}
L 7 -120 1990 -100 1990 {}
B 5 -122.5 1987.5 -117.5 1992.5 {name=thru1_6 dir=in}
T {thru1_6} -95 1984 0 0 0.2 0.2 {}
L 7 -120 2010 -100 2010 {}
B 5 -122.5 2007.5 -117.5 2012.5 {name=thru1b_6 dir=in}
T {thru1b_6} -95 2004 0 0 0.2 0.2 {}
L 7 -120 2030 -100 2030 {}
B 5 -122.5 2027.5 -117.5 2032.5 {name=cross1_6 dir=in}
T {cross1_6} -95 2024 0 0 0.2 0.2 {}
L 7 -120 2050 -100 2050 {}
B 5 -122.5 2047.5 -117.5 2052.5 {name=cross1b_6 dir=in}
T {cross1b_6} -95 2044 0 0 0.2 0.2 {}
L 7 -120 2070 -100 2070 {}
B 5 -122.5 2067.5 -117.5 2072.5 {name=park1_6 dir=in}
T {park1_6} -95 2064 0 0 0.2 0.2 {}
L 7 -120 2090 -100 2090 {}
B 5 -122.5 2087.5 -117.5 2092.5 {name=park1b_6 dir=in}
T {park1b_6} -95 2084 0 0 0.2 0.2 {}
L 7 -120 2110 -100 2110 {}
B 5 -122.5 2107.5 -117.5 2112.5 {name=thru0_7 dir=in}
T {thru0_7} -95 2104 0 0 0.2 0.2 {}
L 7 -120 2130 -100 2130 {}
B 5 -122.5 2127.5 -117.5 2132.5 {name=thru0b_7 dir=in}
T {thru0b_7} -95 2124 0 0 0.2 0.2 {}
L 7 -120 2150 -100 2150 {}
B 5 -122.5 2147.5 -117.5 2152.5 {name=cross0_7 dir=in}
T {cross0_7} -95 2144 0 0 0.2 0.2 {}
L 7 -120 2170 -100 2170 {}
B 5 -122.5 2167.5 -117.5 2172.5 {name=cross0b_7 dir=in}
T {cross0b_7} -95 2164 0 0 0.2 0.2 {}
L 7 -120 2190 -100 2190 {}
B 5 -122.5 2187.5 -117.5 2192.5 {name=park0_7 dir=in}
T {park0_7} -95 2184 0 0 0.2 0.2 {}
L 7 -120 2210 -100 2210 {}
B 5 -122.5 2207.5 -117.5 2212.5 {name=park0b_7 dir=in}
T {park0b_7} -95 2204 0 0 0.2 0.2 {}
L 7 -120 2230 -100 2230 {}
B 5 -122.5 2227.5 -117.5 2232.5 {name=thru1_7 dir=in}
T {thru1_7} -95 2224 0 0 0.2 0.2 {}
L 7 -120 2250 -100 2250 {}
B 5 -122.5 2247.5 -117.5 2252.5 {name=thru1b_7 dir=in}
T {thru1b_7} -95 2244 0 0 0.2 0.2 {}
L 7 -120 2270 -100 2270 {}
B 5 -122.5 2267.5 -117.5 2272.5 {name=cross1_7 dir=in}
T {cross1_7} -95 2264 0 0 0.2 0.2 {}
L 7 -120 2290 -100 2290 {}
B 5 -122.5 2287.5 -117.5 2292.5 {name=cross1b_7 dir=in}
T {cross1b_7} -95 2284 0 0 0.2 0.2 {}
L 7 -120 2310 -100 2310 {}
B 5 -122.5 2307.5 -117.5 2312.5 {name=park1_7 dir=in}
T {park1_7} -95 2304 0 0 0.2 0.2 {}
L 7 -120 2330 -100 2330 {}
B 5 -122.5 2327.5 -117.5 2332.5 {name=park1b_7 dir=in}
T {park1b_7} -95 2324 0 0 0.2 0.2 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vdd dir=inout}
T {vdd} 95 84 0 1 0.2 0.2 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=vss dir=inout}
T {vss} 95 104 0 1 0.2 0.2 {}
T {@symname} -60 2365 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.25 0.25 {}
T {generated by tools/symbol.tcl from palmac_array.sch} -100 2390 0 0 0.15 0.15 {}
