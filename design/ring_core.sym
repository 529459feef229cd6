v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 1000 -100 1000 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcc dir=inout}
L 4 -120 0 -100 0 {}
T {vcc} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 18.5 -117.5 22.5 {name=vload dir=in}
L 4 -120 20 -100 20 {}
T {vload} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 38.5 -117.5 42.5 {name=vbn dir=in}
L 4 -120 40 -100 40 {}
T {vbn} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 58.5 -117.5 62.5 {name=tail1 dir=inout}
L 4 -120 60 -100 60 {}
T {tail1} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 78.5 -117.5 82.5 {name=tail2 dir=inout}
L 4 -120 80 -100 80 {}
T {tail2} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 98.5 -117.5 102.5 {name=tail3 dir=inout}
L 4 -120 100 -100 100 {}
T {tail3} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 118.5 -117.5 122.5 {name=tail4 dir=inout}
L 4 -120 120 -100 120 {}
T {tail4} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 138.5 -117.5 142.5 {name=hold dir=in}
L 4 -120 140 -100 140 {}
T {hold} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 158.5 -117.5 162.5 {name=seg[30] dir=in}
L 4 -120 160 -100 160 {}
T {seg[30]} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 178.5 -117.5 182.5 {name=seg[29] dir=in}
L 4 -120 180 -100 180 {}
T {seg[29]} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 198.5 -117.5 202.5 {name=seg[28] dir=in}
L 4 -120 200 -100 200 {}
T {seg[28]} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 218.5 -117.5 222.5 {name=seg[27] dir=in}
L 4 -120 220 -100 220 {}
T {seg[27]} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 238.5 -117.5 242.5 {name=seg[26] dir=in}
L 4 -120 240 -100 240 {}
T {seg[26]} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 258.5 -117.5 262.5 {name=seg[25] dir=in}
L 4 -120 260 -100 260 {}
T {seg[25]} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 278.5 -117.5 282.5 {name=seg[24] dir=in}
L 4 -120 280 -100 280 {}
T {seg[24]} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 298.5 -117.5 302.5 {name=seg[23] dir=in}
L 4 -120 300 -100 300 {}
T {seg[23]} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 318.5 -117.5 322.5 {name=seg[22] dir=in}
L 4 -120 320 -100 320 {}
T {seg[22]} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 338.5 -117.5 342.5 {name=seg[21] dir=in}
L 4 -120 340 -100 340 {}
T {seg[21]} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 358.5 -117.5 362.5 {name=seg[20] dir=in}
L 4 -120 360 -100 360 {}
T {seg[20]} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 378.5 -117.5 382.5 {name=seg[19] dir=in}
L 4 -120 380 -100 380 {}
T {seg[19]} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 398.5 -117.5 402.5 {name=seg[18] dir=in}
L 4 -120 400 -100 400 {}
T {seg[18]} -95 394 0 0 0.15 0.15 {}
B 5 -122.5 418.5 -117.5 422.5 {name=seg[17] dir=in}
L 4 -120 420 -100 420 {}
T {seg[17]} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 438.5 -117.5 442.5 {name=seg[16] dir=in}
L 4 -120 440 -100 440 {}
T {seg[16]} -95 434 0 0 0.15 0.15 {}
B 5 -122.5 458.5 -117.5 462.5 {name=seg[15] dir=in}
L 4 -120 460 -100 460 {}
T {seg[15]} -95 454 0 0 0.15 0.15 {}
B 5 -122.5 478.5 -117.5 482.5 {name=seg[14] dir=in}
L 4 -120 480 -100 480 {}
T {seg[14]} -95 474 0 0 0.15 0.15 {}
B 5 -122.5 498.5 -117.5 502.5 {name=seg[13] dir=in}
L 4 -120 500 -100 500 {}
T {seg[13]} -95 494 0 0 0.15 0.15 {}
B 5 -122.5 518.5 -117.5 522.5 {name=seg[12] dir=in}
L 4 -120 520 -100 520 {}
T {seg[12]} -95 514 0 0 0.15 0.15 {}
B 5 -122.5 538.5 -117.5 542.5 {name=seg[11] dir=in}
L 4 -120 540 -100 540 {}
T {seg[11]} -95 534 0 0 0.15 0.15 {}
B 5 -122.5 558.5 -117.5 562.5 {name=seg[10] dir=in}
L 4 -120 560 -100 560 {}
T {seg[10]} -95 554 0 0 0.15 0.15 {}
B 5 -122.5 578.5 -117.5 582.5 {name=seg[9] dir=in}
L 4 -120 580 -100 580 {}
T {seg[9]} -95 574 0 0 0.15 0.15 {}
B 5 -122.5 598.5 -117.5 602.5 {name=seg[8] dir=in}
L 4 -120 600 -100 600 {}
T {seg[8]} -95 594 0 0 0.15 0.15 {}
B 5 -122.5 618.5 -117.5 622.5 {name=seg[7] dir=in}
L 4 -120 620 -100 620 {}
T {seg[7]} -95 614 0 0 0.15 0.15 {}
B 5 -122.5 638.5 -117.5 642.5 {name=seg[6] dir=in}
L 4 -120 640 -100 640 {}
T {seg[6]} -95 634 0 0 0.15 0.15 {}
B 5 -122.5 658.5 -117.5 662.5 {name=seg[5] dir=in}
L 4 -120 660 -100 660 {}
T {seg[5]} -95 654 0 0 0.15 0.15 {}
B 5 -122.5 678.5 -117.5 682.5 {name=seg[4] dir=in}
L 4 -120 680 -100 680 {}
T {seg[4]} -95 674 0 0 0.15 0.15 {}
B 5 -122.5 698.5 -117.5 702.5 {name=seg[3] dir=in}
L 4 -120 700 -100 700 {}
T {seg[3]} -95 694 0 0 0.15 0.15 {}
B 5 -122.5 718.5 -117.5 722.5 {name=seg[2] dir=in}
L 4 -120 720 -100 720 {}
T {seg[2]} -95 714 0 0 0.15 0.15 {}
B 5 -122.5 738.5 -117.5 742.5 {name=seg[1] dir=in}
L 4 -120 740 -100 740 {}
T {seg[1]} -95 734 0 0 0.15 0.15 {}
B 5 -122.5 758.5 -117.5 762.5 {name=seg[0] dir=in}
L 4 -120 760 -100 760 {}
T {seg[0]} -95 754 0 0 0.15 0.15 {}
B 5 -122.5 778.5 -117.5 782.5 {name=bit[6] dir=in}
L 4 -120 780 -100 780 {}
T {bit[6]} -95 774 0 0 0.15 0.15 {}
B 5 -122.5 798.5 -117.5 802.5 {name=bit[5] dir=in}
L 4 -120 800 -100 800 {}
T {bit[5]} -95 794 0 0 0.15 0.15 {}
B 5 -122.5 818.5 -117.5 822.5 {name=bit[4] dir=in}
L 4 -120 820 -100 820 {}
T {bit[4]} -95 814 0 0 0.15 0.15 {}
B 5 -122.5 838.5 -117.5 842.5 {name=bit[3] dir=in}
L 4 -120 840 -100 840 {}
T {bit[3]} -95 834 0 0 0.15 0.15 {}
B 5 -122.5 858.5 -117.5 862.5 {name=bit[2] dir=in}
L 4 -120 860 -100 860 {}
T {bit[2]} -95 854 0 0 0.15 0.15 {}
B 5 -122.5 878.5 -117.5 882.5 {name=bit[1] dir=in}
L 4 -120 880 -100 880 {}
T {bit[1]} -95 874 0 0 0.15 0.15 {}
B 5 -122.5 898.5 -117.5 902.5 {name=bit[0] dir=in}
L 4 -120 900 -100 900 {}
T {bit[0]} -95 894 0 0 0.15 0.15 {}
B 5 -122.5 918.5 -117.5 922.5 {name=t1p dir=out}
L 4 -120 920 -100 920 {}
T {t1p} -95 914 0 0 0.15 0.15 {}
B 5 -122.5 938.5 -117.5 942.5 {name=t1n dir=out}
L 4 -120 940 -100 940 {}
T {t1n} -95 934 0 0 0.15 0.15 {}
B 5 -122.5 958.5 -117.5 962.5 {name=t2p dir=out}
L 4 -120 960 -100 960 {}
T {t2p} -95 954 0 0 0.15 0.15 {}
B 5 -122.5 978.5 -117.5 982.5 {name=t2n dir=out}
L 4 -120 980 -100 980 {}
T {t2n} -95 974 0 0 0.15 0.15 {}
T {@symname} -95 1005 0 0 0.2 0.2 {}
T {@name} -95 -40 0 0 0.2 0.2 {}
