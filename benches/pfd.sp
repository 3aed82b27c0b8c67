* cadfrac PFD testbench: arbiter sign and window flag against a swept arrival difference

* For a run by hand from benches/ (signoff supplies models and blocks itself)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/loop_filter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supplies, the PFD on its own for its power
vsupply vdd vss {vdd}
vpfd vdd_pfd vss {vdd}
vground vss 0 0

* reference
* Rising at 5 ns and every 5 ns to 1035 ns for the sweep, then every 20 ns (50 MHz) from 1040 ns. The sweep
* runs faster than the loop to save time, because the detector settles within 1.5 ns of an edge.
vref ref_src vss pwl(
+ 0 0 4.95n 0 5.05n {vdd} 7.45n {vdd} 7.55n 0 9.95n 0
+ 10.05n {vdd} 12.45n {vdd} 12.55n 0 14.95n 0 15.05n {vdd} 17.45n {vdd}
+ 17.55n 0 19.95n 0 20.05n {vdd} 22.45n {vdd} 22.55n 0 24.95n 0
+ 25.05n {vdd} 27.45n {vdd} 27.55n 0 29.95n 0 30.05n {vdd} 32.45n {vdd}
+ 32.55n 0 34.95n 0 35.05n {vdd} 37.45n {vdd} 37.55n 0 39.95n 0
+ 40.05n {vdd} 42.45n {vdd} 42.55n 0 44.95n 0 45.05n {vdd} 47.45n {vdd}
+ 47.55n 0 49.95n 0 50.05n {vdd} 52.45n {vdd} 52.55n 0 54.95n 0
+ 55.05n {vdd} 57.45n {vdd} 57.55n 0 59.95n 0 60.05n {vdd} 62.45n {vdd}
+ 62.55n 0 64.95n 0 65.05n {vdd} 67.45n {vdd} 67.55n 0 69.95n 0
+ 70.05n {vdd} 72.45n {vdd} 72.55n 0 74.95n 0 75.05n {vdd} 77.45n {vdd}
+ 77.55n 0 79.95n 0 80.05n {vdd} 82.45n {vdd} 82.55n 0 84.95n 0
+ 85.05n {vdd} 87.45n {vdd} 87.55n 0 89.95n 0 90.05n {vdd} 92.45n {vdd}
+ 92.55n 0 94.95n 0 95.05n {vdd} 97.45n {vdd} 97.55n 0 99.95n 0
+ 100.05n {vdd} 102.45n {vdd} 102.55n 0 104.95n 0 105.05n {vdd} 107.45n {vdd}
+ 107.55n 0 109.95n 0 110.05n {vdd} 112.45n {vdd} 112.55n 0 114.95n 0
+ 115.05n {vdd} 117.45n {vdd} 117.55n 0 119.95n 0 120.05n {vdd} 122.45n {vdd}
+ 122.55n 0 124.95n 0 125.05n {vdd} 127.45n {vdd} 127.55n 0 129.95n 0
+ 130.05n {vdd} 132.45n {vdd} 132.55n 0 134.95n 0 135.05n {vdd} 137.45n {vdd}
+ 137.55n 0 139.95n 0 140.05n {vdd} 142.45n {vdd} 142.55n 0 144.95n 0
+ 145.05n {vdd} 147.45n {vdd} 147.55n 0 149.95n 0 150.05n {vdd} 152.45n {vdd}
+ 152.55n 0 154.95n 0 155.05n {vdd} 157.45n {vdd} 157.55n 0 159.95n 0
+ 160.05n {vdd} 162.45n {vdd} 162.55n 0 164.95n 0 165.05n {vdd} 167.45n {vdd}
+ 167.55n 0 169.95n 0 170.05n {vdd} 172.45n {vdd} 172.55n 0 174.95n 0
+ 175.05n {vdd} 177.45n {vdd} 177.55n 0 179.95n 0 180.05n {vdd} 182.45n {vdd}
+ 182.55n 0 184.95n 0 185.05n {vdd} 187.45n {vdd} 187.55n 0 189.95n 0
+ 190.05n {vdd} 192.45n {vdd} 192.55n 0 194.95n 0 195.05n {vdd} 197.45n {vdd}
+ 197.55n 0 199.95n 0 200.05n {vdd} 202.45n {vdd} 202.55n 0 204.95n 0
+ 205.05n {vdd} 207.45n {vdd} 207.55n 0 209.95n 0 210.05n {vdd} 212.45n {vdd}
+ 212.55n 0 214.95n 0 215.05n {vdd} 217.45n {vdd} 217.55n 0 219.95n 0
+ 220.05n {vdd} 222.45n {vdd} 222.55n 0 224.95n 0 225.05n {vdd} 227.45n {vdd}
+ 227.55n 0 229.95n 0 230.05n {vdd} 232.45n {vdd} 232.55n 0 234.95n 0
+ 235.05n {vdd} 237.45n {vdd} 237.55n 0 239.95n 0 240.05n {vdd} 242.45n {vdd}
+ 242.55n 0 244.95n 0 245.05n {vdd} 247.45n {vdd} 247.55n 0 249.95n 0
+ 250.05n {vdd} 252.45n {vdd} 252.55n 0 254.95n 0 255.05n {vdd} 257.45n {vdd}
+ 257.55n 0 259.95n 0 260.05n {vdd} 262.45n {vdd} 262.55n 0 264.95n 0
+ 265.05n {vdd} 267.45n {vdd} 267.55n 0 269.95n 0 270.05n {vdd} 272.45n {vdd}
+ 272.55n 0 274.95n 0 275.05n {vdd} 277.45n {vdd} 277.55n 0 279.95n 0
+ 280.05n {vdd} 282.45n {vdd} 282.55n 0 284.95n 0 285.05n {vdd} 287.45n {vdd}
+ 287.55n 0 289.95n 0 290.05n {vdd} 292.45n {vdd} 292.55n 0 294.95n 0
+ 295.05n {vdd} 297.45n {vdd} 297.55n 0 299.95n 0 300.05n {vdd} 302.45n {vdd}
+ 302.55n 0 304.95n 0 305.05n {vdd} 307.45n {vdd} 307.55n 0 309.95n 0
+ 310.05n {vdd} 312.45n {vdd} 312.55n 0 314.95n 0 315.05n {vdd} 317.45n {vdd}
+ 317.55n 0 319.95n 0 320.05n {vdd} 322.45n {vdd} 322.55n 0 324.95n 0
+ 325.05n {vdd} 327.45n {vdd} 327.55n 0 329.95n 0 330.05n {vdd} 332.45n {vdd}
+ 332.55n 0 334.95n 0 335.05n {vdd} 337.45n {vdd} 337.55n 0 339.95n 0
+ 340.05n {vdd} 342.45n {vdd} 342.55n 0 344.95n 0 345.05n {vdd} 347.45n {vdd}
+ 347.55n 0 349.95n 0 350.05n {vdd} 352.45n {vdd} 352.55n 0 354.95n 0
+ 355.05n {vdd} 357.45n {vdd} 357.55n 0 359.95n 0 360.05n {vdd} 362.45n {vdd}
+ 362.55n 0 364.95n 0 365.05n {vdd} 367.45n {vdd} 367.55n 0 369.95n 0
+ 370.05n {vdd} 372.45n {vdd} 372.55n 0 374.95n 0 375.05n {vdd} 377.45n {vdd}
+ 377.55n 0 379.95n 0 380.05n {vdd} 382.45n {vdd} 382.55n 0 384.95n 0
+ 385.05n {vdd} 387.45n {vdd} 387.55n 0 389.95n 0 390.05n {vdd} 392.45n {vdd}
+ 392.55n 0 394.95n 0 395.05n {vdd} 397.45n {vdd} 397.55n 0 399.95n 0
+ 400.05n {vdd} 402.45n {vdd} 402.55n 0 404.95n 0 405.05n {vdd} 407.45n {vdd}
+ 407.55n 0 409.95n 0 410.05n {vdd} 412.45n {vdd} 412.55n 0 414.95n 0
+ 415.05n {vdd} 417.45n {vdd} 417.55n 0 419.95n 0 420.05n {vdd} 422.45n {vdd}
+ 422.55n 0 424.95n 0 425.05n {vdd} 427.45n {vdd} 427.55n 0 429.95n 0
+ 430.05n {vdd} 432.45n {vdd} 432.55n 0 434.95n 0 435.05n {vdd} 437.45n {vdd}
+ 437.55n 0 439.95n 0 440.05n {vdd} 442.45n {vdd} 442.55n 0 444.95n 0
+ 445.05n {vdd} 447.45n {vdd} 447.55n 0 449.95n 0 450.05n {vdd} 452.45n {vdd}
+ 452.55n 0 454.95n 0 455.05n {vdd} 457.45n {vdd} 457.55n 0 459.95n 0
+ 460.05n {vdd} 462.45n {vdd} 462.55n 0 464.95n 0 465.05n {vdd} 467.45n {vdd}
+ 467.55n 0 469.95n 0 470.05n {vdd} 472.45n {vdd} 472.55n 0 474.95n 0
+ 475.05n {vdd} 477.45n {vdd} 477.55n 0 479.95n 0 480.05n {vdd} 482.45n {vdd}
+ 482.55n 0 484.95n 0 485.05n {vdd} 487.45n {vdd} 487.55n 0 489.95n 0
+ 490.05n {vdd} 492.45n {vdd} 492.55n 0 494.95n 0 495.05n {vdd} 497.45n {vdd}
+ 497.55n 0 499.95n 0 500.05n {vdd} 502.45n {vdd} 502.55n 0 504.95n 0
+ 505.05n {vdd} 507.45n {vdd} 507.55n 0 509.95n 0 510.05n {vdd} 512.45n {vdd}
+ 512.55n 0 514.95n 0 515.05n {vdd} 517.45n {vdd} 517.55n 0 519.95n 0
+ 520.05n {vdd} 522.45n {vdd} 522.55n 0 524.95n 0 525.05n {vdd} 527.45n {vdd}
+ 527.55n 0 529.95n 0 530.05n {vdd} 532.45n {vdd} 532.55n 0 534.95n 0
+ 535.05n {vdd} 537.45n {vdd} 537.55n 0 539.95n 0 540.05n {vdd} 542.45n {vdd}
+ 542.55n 0 544.95n 0 545.05n {vdd} 547.45n {vdd} 547.55n 0 549.95n 0
+ 550.05n {vdd} 552.45n {vdd} 552.55n 0 554.95n 0 555.05n {vdd} 557.45n {vdd}
+ 557.55n 0 559.95n 0 560.05n {vdd} 562.45n {vdd} 562.55n 0 564.95n 0
+ 565.05n {vdd} 567.45n {vdd} 567.55n 0 569.95n 0 570.05n {vdd} 572.45n {vdd}
+ 572.55n 0 574.95n 0 575.05n {vdd} 577.45n {vdd} 577.55n 0 579.95n 0
+ 580.05n {vdd} 582.45n {vdd} 582.55n 0 584.95n 0 585.05n {vdd} 587.45n {vdd}
+ 587.55n 0 589.95n 0 590.05n {vdd} 592.45n {vdd} 592.55n 0 594.95n 0
+ 595.05n {vdd} 597.45n {vdd} 597.55n 0 599.95n 0 600.05n {vdd} 602.45n {vdd}
+ 602.55n 0 604.95n 0 605.05n {vdd} 607.45n {vdd} 607.55n 0 609.95n 0
+ 610.05n {vdd} 612.45n {vdd} 612.55n 0 614.95n 0 615.05n {vdd} 617.45n {vdd}
+ 617.55n 0 619.95n 0 620.05n {vdd} 622.45n {vdd} 622.55n 0 624.95n 0
+ 625.05n {vdd} 627.45n {vdd} 627.55n 0 629.95n 0 630.05n {vdd} 632.45n {vdd}
+ 632.55n 0 634.95n 0 635.05n {vdd} 637.45n {vdd} 637.55n 0 639.95n 0
+ 640.05n {vdd} 642.45n {vdd} 642.55n 0 644.95n 0 645.05n {vdd} 647.45n {vdd}
+ 647.55n 0 649.95n 0 650.05n {vdd} 652.45n {vdd} 652.55n 0 654.95n 0
+ 655.05n {vdd} 657.45n {vdd} 657.55n 0 659.95n 0 660.05n {vdd} 662.45n {vdd}
+ 662.55n 0 664.95n 0 665.05n {vdd} 667.45n {vdd} 667.55n 0 669.95n 0
+ 670.05n {vdd} 672.45n {vdd} 672.55n 0 674.95n 0 675.05n {vdd} 677.45n {vdd}
+ 677.55n 0 679.95n 0 680.05n {vdd} 682.45n {vdd} 682.55n 0 684.95n 0
+ 685.05n {vdd} 687.45n {vdd} 687.55n 0 689.95n 0 690.05n {vdd} 692.45n {vdd}
+ 692.55n 0 694.95n 0 695.05n {vdd} 697.45n {vdd} 697.55n 0 699.95n 0
+ 700.05n {vdd} 702.45n {vdd} 702.55n 0 704.95n 0 705.05n {vdd} 707.45n {vdd}
+ 707.55n 0 709.95n 0 710.05n {vdd} 712.45n {vdd} 712.55n 0 714.95n 0
+ 715.05n {vdd} 717.45n {vdd} 717.55n 0 719.95n 0 720.05n {vdd} 722.45n {vdd}
+ 722.55n 0 724.95n 0 725.05n {vdd} 727.45n {vdd} 727.55n 0 729.95n 0
+ 730.05n {vdd} 732.45n {vdd} 732.55n 0 734.95n 0 735.05n {vdd} 737.45n {vdd}
+ 737.55n 0 739.95n 0 740.05n {vdd} 742.45n {vdd} 742.55n 0 744.95n 0
+ 745.05n {vdd} 747.45n {vdd} 747.55n 0 749.95n 0 750.05n {vdd} 752.45n {vdd}
+ 752.55n 0 754.95n 0 755.05n {vdd} 757.45n {vdd} 757.55n 0 759.95n 0
+ 760.05n {vdd} 762.45n {vdd} 762.55n 0 764.95n 0 765.05n {vdd} 767.45n {vdd}
+ 767.55n 0 769.95n 0 770.05n {vdd} 772.45n {vdd} 772.55n 0 774.95n 0
+ 775.05n {vdd} 777.45n {vdd} 777.55n 0 779.95n 0 780.05n {vdd} 782.45n {vdd}
+ 782.55n 0 784.95n 0 785.05n {vdd} 787.45n {vdd} 787.55n 0 789.95n 0
+ 790.05n {vdd} 792.45n {vdd} 792.55n 0 794.95n 0 795.05n {vdd} 797.45n {vdd}
+ 797.55n 0 799.95n 0 800.05n {vdd} 802.45n {vdd} 802.55n 0 804.95n 0
+ 805.05n {vdd} 807.45n {vdd} 807.55n 0 809.95n 0 810.05n {vdd} 812.45n {vdd}
+ 812.55n 0 814.95n 0 815.05n {vdd} 817.45n {vdd} 817.55n 0 819.95n 0
+ 820.05n {vdd} 822.45n {vdd} 822.55n 0 824.95n 0 825.05n {vdd} 827.45n {vdd}
+ 827.55n 0 829.95n 0 830.05n {vdd} 832.45n {vdd} 832.55n 0 834.95n 0
+ 835.05n {vdd} 837.45n {vdd} 837.55n 0 839.95n 0 840.05n {vdd} 842.45n {vdd}
+ 842.55n 0 844.95n 0 845.05n {vdd} 847.45n {vdd} 847.55n 0 849.95n 0
+ 850.05n {vdd} 852.45n {vdd} 852.55n 0 854.95n 0 855.05n {vdd} 857.45n {vdd}
+ 857.55n 0 859.95n 0 860.05n {vdd} 862.45n {vdd} 862.55n 0 864.95n 0
+ 865.05n {vdd} 867.45n {vdd} 867.55n 0 869.95n 0 870.05n {vdd} 872.45n {vdd}
+ 872.55n 0 874.95n 0 875.05n {vdd} 877.45n {vdd} 877.55n 0 879.95n 0
+ 880.05n {vdd} 882.45n {vdd} 882.55n 0 884.95n 0 885.05n {vdd} 887.45n {vdd}
+ 887.55n 0 889.95n 0 890.05n {vdd} 892.45n {vdd} 892.55n 0 894.95n 0
+ 895.05n {vdd} 897.45n {vdd} 897.55n 0 899.95n 0 900.05n {vdd} 902.45n {vdd}
+ 902.55n 0 904.95n 0 905.05n {vdd} 907.45n {vdd} 907.55n 0 909.95n 0
+ 910.05n {vdd} 912.45n {vdd} 912.55n 0 914.95n 0 915.05n {vdd} 917.45n {vdd}
+ 917.55n 0 919.95n 0 920.05n {vdd} 922.45n {vdd} 922.55n 0 924.95n 0
+ 925.05n {vdd} 927.45n {vdd} 927.55n 0 929.95n 0 930.05n {vdd} 932.45n {vdd}
+ 932.55n 0 934.95n 0 935.05n {vdd} 937.45n {vdd} 937.55n 0 939.95n 0
+ 940.05n {vdd} 942.45n {vdd} 942.55n 0 944.95n 0 945.05n {vdd} 947.45n {vdd}
+ 947.55n 0 949.95n 0 950.05n {vdd} 952.45n {vdd} 952.55n 0 954.95n 0
+ 955.05n {vdd} 957.45n {vdd} 957.55n 0 959.95n 0 960.05n {vdd} 962.45n {vdd}
+ 962.55n 0 964.95n 0 965.05n {vdd} 967.45n {vdd} 967.55n 0 969.95n 0
+ 970.05n {vdd} 972.45n {vdd} 972.55n 0 974.95n 0 975.05n {vdd} 977.45n {vdd}
+ 977.55n 0 979.95n 0 980.05n {vdd} 982.45n {vdd} 982.55n 0 984.95n 0
+ 985.05n {vdd} 987.45n {vdd} 987.55n 0 989.95n 0 990.05n {vdd} 992.45n {vdd}
+ 992.55n 0 994.95n 0 995.05n {vdd} 997.45n {vdd} 997.55n 0 999.95n 0
+ 1000.05n {vdd} 1002.45n {vdd} 1002.55n 0 1004.95n 0 1005.05n {vdd} 1007.45n {vdd}
+ 1007.55n 0 1009.95n 0 1010.05n {vdd} 1012.45n {vdd} 1012.55n 0 1014.95n 0
+ 1015.05n {vdd} 1017.45n {vdd} 1017.55n 0 1019.95n 0 1020.05n {vdd} 1022.45n {vdd}
+ 1022.55n 0 1024.95n 0 1025.05n {vdd} 1027.45n {vdd} 1027.55n 0 1029.95n 0
+ 1030.05n {vdd} 1032.45n {vdd} 1032.55n 0 1034.95n 0 1035.05n {vdd} 1037.45n {vdd}
+ 1037.55n 0 1039.95n 0 1040.05n {vdd} 1049.95n {vdd} 1050.05n 0 1059.95n 0
+ 1060.05n {vdd} 1069.95n {vdd} 1070.05n 0 1079.95n 0 1080.05n {vdd} 1089.95n {vdd}
+ 1090.05n 0 1099.95n 0 1100.05n {vdd} 1109.95n {vdd} 1110.05n 0 1119.95n 0
+ 1120.05n {vdd} 1129.95n {vdd} 1130.05n 0 1139.95n 0 1140.05n {vdd} 1149.95n {vdd}
+ 1150.05n 0 1159.95n 0 1160.05n {vdd} 1169.95n {vdd} 1170.05n 0 1179.95n 0
+ 1180.05n {vdd} 1189.95n {vdd} 1190.05n 0 1199.95n 0 1200.05n {vdd} 1209.95n {vdd}
+ 1210.05n 0 1219.95n 0 1220.05n {vdd} 1229.95n {vdd} 1230.05n 0 1239.95n 0
+ 1240.05n {vdd} 1249.95n {vdd} 1250.05n 0 1259.95n 0 1260.05n {vdd} 1269.95n {vdd}
+ 1270.05n 0
+ )
rref ref_src ref_in 50

* feedback
* Cycles 0 and 1 warm up at equal arrival. Cycles 2 to 206 sweep fb - ref from -300 ps to 300 ps, in 1 ps
* steps from -15 to 15 ps and from 110 to 190 ps on either side, with a few coarse points between. fb falls
* with ref, to spare the simulator a second falling edge. At 50 MHz, cycles 207 and 208 run at equal arrival,
* fb stops for cycles 209 to 212 and returns from 213 on, with en low for cycles 215 and 216.
vfb fb_src vss pwl(
+ 0 0 4.95n 0 5.05n {vdd} 7.45n {vdd} 7.55n 0 9.95n 0
+ 10.05n {vdd} 12.45n {vdd} 12.55n 0 14.65n 0 14.75n {vdd} 17.45n {vdd}
+ 17.55n 0 19.7n 0 19.8n {vdd} 22.45n {vdd} 22.55n 0 24.75n 0
+ 24.85n {vdd} 27.45n {vdd} 27.55n 0 29.76n 0 29.86n {vdd} 32.45n {vdd}
+ 32.55n 0 34.761n 0 34.861n {vdd} 37.45n {vdd} 37.55n 0 39.762n 0
+ 39.862n {vdd} 42.45n {vdd} 42.55n 0 44.763n 0 44.863n {vdd} 47.45n {vdd}
+ 47.55n 0 49.764n 0 49.864n {vdd} 52.45n {vdd} 52.55n 0 54.765n 0
+ 54.865n {vdd} 57.45n {vdd} 57.55n 0 59.766n 0 59.866n {vdd} 62.45n {vdd}
+ 62.55n 0 64.767n 0 64.867n {vdd} 67.45n {vdd} 67.55n 0 69.768n 0
+ 69.868n {vdd} 72.45n {vdd} 72.55n 0 74.769n 0 74.869n {vdd} 77.45n {vdd}
+ 77.55n 0 79.77n 0 79.87n {vdd} 82.45n {vdd} 82.55n 0 84.771n 0
+ 84.871n {vdd} 87.45n {vdd} 87.55n 0 89.772n 0 89.872n {vdd} 92.45n {vdd}
+ 92.55n 0 94.773n 0 94.873n {vdd} 97.45n {vdd} 97.55n 0 99.774n 0
+ 99.874n {vdd} 102.45n {vdd} 102.55n 0 104.775n 0 104.875n {vdd} 107.45n {vdd}
+ 107.55n 0 109.776n 0 109.876n {vdd} 112.45n {vdd} 112.55n 0 114.777n 0
+ 114.877n {vdd} 117.45n {vdd} 117.55n 0 119.778n 0 119.878n {vdd} 122.45n {vdd}
+ 122.55n 0 124.779n 0 124.879n {vdd} 127.45n {vdd} 127.55n 0 129.78n 0
+ 129.88n {vdd} 132.45n {vdd} 132.55n 0 134.781n 0 134.881n {vdd} 137.45n {vdd}
+ 137.55n 0 139.782n 0 139.882n {vdd} 142.45n {vdd} 142.55n 0 144.783n 0
+ 144.883n {vdd} 147.45n {vdd} 147.55n 0 149.784n 0 149.884n {vdd} 152.45n {vdd}
+ 152.55n 0 154.785n 0 154.885n {vdd} 157.45n {vdd} 157.55n 0 159.786n 0
+ 159.886n {vdd} 162.45n {vdd} 162.55n 0 164.787n 0 164.887n {vdd} 167.45n {vdd}
+ 167.55n 0 169.788n 0 169.888n {vdd} 172.45n {vdd} 172.55n 0 174.789n 0
+ 174.889n {vdd} 177.45n {vdd} 177.55n 0 179.79n 0 179.89n {vdd} 182.45n {vdd}
+ 182.55n 0 184.791n 0 184.891n {vdd} 187.45n {vdd} 187.55n 0 189.792n 0
+ 189.892n {vdd} 192.45n {vdd} 192.55n 0 194.793n 0 194.893n {vdd} 197.45n {vdd}
+ 197.55n 0 199.794n 0 199.894n {vdd} 202.45n {vdd} 202.55n 0 204.795n 0
+ 204.895n {vdd} 207.45n {vdd} 207.55n 0 209.796n 0 209.896n {vdd} 212.45n {vdd}
+ 212.55n 0 214.797n 0 214.897n {vdd} 217.45n {vdd} 217.55n 0 219.798n 0
+ 219.898n {vdd} 222.45n {vdd} 222.55n 0 224.799n 0 224.899n {vdd} 227.45n {vdd}
+ 227.55n 0 229.8n 0 229.9n {vdd} 232.45n {vdd} 232.55n 0 234.801n 0
+ 234.901n {vdd} 237.45n {vdd} 237.55n 0 239.802n 0 239.902n {vdd} 242.45n {vdd}
+ 242.55n 0 244.803n 0 244.903n {vdd} 247.45n {vdd} 247.55n 0 249.804n 0
+ 249.904n {vdd} 252.45n {vdd} 252.55n 0 254.805n 0 254.905n {vdd} 257.45n {vdd}
+ 257.55n 0 259.806n 0 259.906n {vdd} 262.45n {vdd} 262.55n 0 264.807n 0
+ 264.907n {vdd} 267.45n {vdd} 267.55n 0 269.808n 0 269.908n {vdd} 272.45n {vdd}
+ 272.55n 0 274.809n 0 274.909n {vdd} 277.45n {vdd} 277.55n 0 279.81n 0
+ 279.91n {vdd} 282.45n {vdd} 282.55n 0 284.811n 0 284.911n {vdd} 287.45n {vdd}
+ 287.55n 0 289.812n 0 289.912n {vdd} 292.45n {vdd} 292.55n 0 294.813n 0
+ 294.913n {vdd} 297.45n {vdd} 297.55n 0 299.814n 0 299.914n {vdd} 302.45n {vdd}
+ 302.55n 0 304.815n 0 304.915n {vdd} 307.45n {vdd} 307.55n 0 309.816n 0
+ 309.916n {vdd} 312.45n {vdd} 312.55n 0 314.817n 0 314.917n {vdd} 317.45n {vdd}
+ 317.55n 0 319.818n 0 319.918n {vdd} 322.45n {vdd} 322.55n 0 324.819n 0
+ 324.919n {vdd} 327.45n {vdd} 327.55n 0 329.82n 0 329.92n {vdd} 332.45n {vdd}
+ 332.55n 0 334.821n 0 334.921n {vdd} 337.45n {vdd} 337.55n 0 339.822n 0
+ 339.922n {vdd} 342.45n {vdd} 342.55n 0 344.823n 0 344.923n {vdd} 347.45n {vdd}
+ 347.55n 0 349.824n 0 349.924n {vdd} 352.45n {vdd} 352.55n 0 354.825n 0
+ 354.925n {vdd} 357.45n {vdd} 357.55n 0 359.826n 0 359.926n {vdd} 362.45n {vdd}
+ 362.55n 0 364.827n 0 364.927n {vdd} 367.45n {vdd} 367.55n 0 369.828n 0
+ 369.928n {vdd} 372.45n {vdd} 372.55n 0 374.829n 0 374.929n {vdd} 377.45n {vdd}
+ 377.55n 0 379.83n 0 379.93n {vdd} 382.45n {vdd} 382.55n 0 384.831n 0
+ 384.931n {vdd} 387.45n {vdd} 387.55n 0 389.832n 0 389.932n {vdd} 392.45n {vdd}
+ 392.55n 0 394.833n 0 394.933n {vdd} 397.45n {vdd} 397.55n 0 399.834n 0
+ 399.934n {vdd} 402.45n {vdd} 402.55n 0 404.835n 0 404.935n {vdd} 407.45n {vdd}
+ 407.55n 0 409.836n 0 409.936n {vdd} 412.45n {vdd} 412.55n 0 414.837n 0
+ 414.937n {vdd} 417.45n {vdd} 417.55n 0 419.838n 0 419.938n {vdd} 422.45n {vdd}
+ 422.55n 0 424.839n 0 424.939n {vdd} 427.45n {vdd} 427.55n 0 429.84n 0
+ 429.94n {vdd} 432.45n {vdd} 432.55n 0 434.85n 0 434.95n {vdd} 437.45n {vdd}
+ 437.55n 0 439.89n 0 439.99n {vdd} 442.45n {vdd} 442.55n 0 444.92n 0
+ 445.02n {vdd} 447.45n {vdd} 447.55n 0 449.935n 0 450.035n {vdd} 452.45n {vdd}
+ 452.55n 0 454.936n 0 455.036n {vdd} 457.45n {vdd} 457.55n 0 459.937n 0
+ 460.037n {vdd} 462.45n {vdd} 462.55n 0 464.938n 0 465.038n {vdd} 467.45n {vdd}
+ 467.55n 0 469.939n 0 470.039n {vdd} 472.45n {vdd} 472.55n 0 474.94n 0
+ 475.04n {vdd} 477.45n {vdd} 477.55n 0 479.941n 0 480.041n {vdd} 482.45n {vdd}
+ 482.55n 0 484.942n 0 485.042n {vdd} 487.45n {vdd} 487.55n 0 489.943n 0
+ 490.043n {vdd} 492.45n {vdd} 492.55n 0 494.944n 0 495.044n {vdd} 497.45n {vdd}
+ 497.55n 0 499.945n 0 500.045n {vdd} 502.45n {vdd} 502.55n 0 504.946n 0
+ 505.046n {vdd} 507.45n {vdd} 507.55n 0 509.947n 0 510.047n {vdd} 512.45n {vdd}
+ 512.55n 0 514.948n 0 515.048n {vdd} 517.45n {vdd} 517.55n 0 519.949n 0
+ 520.049n {vdd} 522.45n {vdd} 522.55n 0 524.95n 0 525.05n {vdd} 527.45n {vdd}
+ 527.55n 0 529.951n 0 530.051n {vdd} 532.45n {vdd} 532.55n 0 534.952n 0
+ 535.052n {vdd} 537.45n {vdd} 537.55n 0 539.953n 0 540.053n {vdd} 542.45n {vdd}
+ 542.55n 0 544.954n 0 545.054n {vdd} 547.45n {vdd} 547.55n 0 549.955n 0
+ 550.055n {vdd} 552.45n {vdd} 552.55n 0 554.956n 0 555.056n {vdd} 557.45n {vdd}
+ 557.55n 0 559.957n 0 560.057n {vdd} 562.45n {vdd} 562.55n 0 564.958n 0
+ 565.058n {vdd} 567.45n {vdd} 567.55n 0 569.959n 0 570.059n {vdd} 572.45n {vdd}
+ 572.55n 0 574.96n 0 575.06n {vdd} 577.45n {vdd} 577.55n 0 579.961n 0
+ 580.061n {vdd} 582.45n {vdd} 582.55n 0 584.962n 0 585.062n {vdd} 587.45n {vdd}
+ 587.55n 0 589.963n 0 590.063n {vdd} 592.45n {vdd} 592.55n 0 594.964n 0
+ 595.064n {vdd} 597.45n {vdd} 597.55n 0 599.965n 0 600.065n {vdd} 602.45n {vdd}
+ 602.55n 0 604.98n 0 605.08n {vdd} 607.45n {vdd} 607.55n 0 610.01n 0
+ 610.11n {vdd} 612.45n {vdd} 612.55n 0 615.05n 0 615.15n {vdd} 617.45n {vdd}
+ 617.55n 0 620.06n 0 620.16n {vdd} 622.45n {vdd} 622.55n 0 625.061n 0
+ 625.161n {vdd} 627.45n {vdd} 627.55n 0 630.062n 0 630.162n {vdd} 632.45n {vdd}
+ 632.55n 0 635.063n 0 635.163n {vdd} 637.45n {vdd} 637.55n 0 640.064n 0
+ 640.164n {vdd} 642.45n {vdd} 642.55n 0 645.065n 0 645.165n {vdd} 647.45n {vdd}
+ 647.55n 0 650.066n 0 650.166n {vdd} 652.45n {vdd} 652.55n 0 655.067n 0
+ 655.167n {vdd} 657.45n {vdd} 657.55n 0 660.068n 0 660.168n {vdd} 662.45n {vdd}
+ 662.55n 0 665.069n 0 665.169n {vdd} 667.45n {vdd} 667.55n 0 670.07n 0
+ 670.17n {vdd} 672.45n {vdd} 672.55n 0 675.071n 0 675.171n {vdd} 677.45n {vdd}
+ 677.55n 0 680.072n 0 680.172n {vdd} 682.45n {vdd} 682.55n 0 685.073n 0
+ 685.173n {vdd} 687.45n {vdd} 687.55n 0 690.074n 0 690.174n {vdd} 692.45n {vdd}
+ 692.55n 0 695.075n 0 695.175n {vdd} 697.45n {vdd} 697.55n 0 700.076n 0
+ 700.176n {vdd} 702.45n {vdd} 702.55n 0 705.077n 0 705.177n {vdd} 707.45n {vdd}
+ 707.55n 0 710.078n 0 710.178n {vdd} 712.45n {vdd} 712.55n 0 715.079n 0
+ 715.179n {vdd} 717.45n {vdd} 717.55n 0 720.08n 0 720.18n {vdd} 722.45n {vdd}
+ 722.55n 0 725.081n 0 725.181n {vdd} 727.45n {vdd} 727.55n 0 730.082n 0
+ 730.182n {vdd} 732.45n {vdd} 732.55n 0 735.083n 0 735.183n {vdd} 737.45n {vdd}
+ 737.55n 0 740.084n 0 740.184n {vdd} 742.45n {vdd} 742.55n 0 745.085n 0
+ 745.185n {vdd} 747.45n {vdd} 747.55n 0 750.086n 0 750.186n {vdd} 752.45n {vdd}
+ 752.55n 0 755.087n 0 755.187n {vdd} 757.45n {vdd} 757.55n 0 760.088n 0
+ 760.188n {vdd} 762.45n {vdd} 762.55n 0 765.089n 0 765.189n {vdd} 767.45n {vdd}
+ 767.55n 0 770.09n 0 770.19n {vdd} 772.45n {vdd} 772.55n 0 775.091n 0
+ 775.191n {vdd} 777.45n {vdd} 777.55n 0 780.092n 0 780.192n {vdd} 782.45n {vdd}
+ 782.55n 0 785.093n 0 785.193n {vdd} 787.45n {vdd} 787.55n 0 790.094n 0
+ 790.194n {vdd} 792.45n {vdd} 792.55n 0 795.095n 0 795.195n {vdd} 797.45n {vdd}
+ 797.55n 0 800.096n 0 800.196n {vdd} 802.45n {vdd} 802.55n 0 805.097n 0
+ 805.197n {vdd} 807.45n {vdd} 807.55n 0 810.098n 0 810.198n {vdd} 812.45n {vdd}
+ 812.55n 0 815.099n 0 815.199n {vdd} 817.45n {vdd} 817.55n 0 820.1n 0
+ 820.2n {vdd} 822.45n {vdd} 822.55n 0 825.101n 0 825.201n {vdd} 827.45n {vdd}
+ 827.55n 0 830.102n 0 830.202n {vdd} 832.45n {vdd} 832.55n 0 835.103n 0
+ 835.203n {vdd} 837.45n {vdd} 837.55n 0 840.104n 0 840.204n {vdd} 842.45n {vdd}
+ 842.55n 0 845.105n 0 845.205n {vdd} 847.45n {vdd} 847.55n 0 850.106n 0
+ 850.206n {vdd} 852.45n {vdd} 852.55n 0 855.107n 0 855.207n {vdd} 857.45n {vdd}
+ 857.55n 0 860.108n 0 860.208n {vdd} 862.45n {vdd} 862.55n 0 865.109n 0
+ 865.209n {vdd} 867.45n {vdd} 867.55n 0 870.11n 0 870.21n {vdd} 872.45n {vdd}
+ 872.55n 0 875.111n 0 875.211n {vdd} 877.45n {vdd} 877.55n 0 880.112n 0
+ 880.212n {vdd} 882.45n {vdd} 882.55n 0 885.113n 0 885.213n {vdd} 887.45n {vdd}
+ 887.55n 0 890.114n 0 890.214n {vdd} 892.45n {vdd} 892.55n 0 895.115n 0
+ 895.215n {vdd} 897.45n {vdd} 897.55n 0 900.116n 0 900.216n {vdd} 902.45n {vdd}
+ 902.55n 0 905.117n 0 905.217n {vdd} 907.45n {vdd} 907.55n 0 910.118n 0
+ 910.218n {vdd} 912.45n {vdd} 912.55n 0 915.119n 0 915.219n {vdd} 917.45n {vdd}
+ 917.55n 0 920.12n 0 920.22n {vdd} 922.45n {vdd} 922.55n 0 925.121n 0
+ 925.221n {vdd} 927.45n {vdd} 927.55n 0 930.122n 0 930.222n {vdd} 932.45n {vdd}
+ 932.55n 0 935.123n 0 935.223n {vdd} 937.45n {vdd} 937.55n 0 940.124n 0
+ 940.224n {vdd} 942.45n {vdd} 942.55n 0 945.125n 0 945.225n {vdd} 947.45n {vdd}
+ 947.55n 0 950.126n 0 950.226n {vdd} 952.45n {vdd} 952.55n 0 955.127n 0
+ 955.227n {vdd} 957.45n {vdd} 957.55n 0 960.128n 0 960.228n {vdd} 962.45n {vdd}
+ 962.55n 0 965.129n 0 965.229n {vdd} 967.45n {vdd} 967.55n 0 970.13n 0
+ 970.23n {vdd} 972.45n {vdd} 972.55n 0 975.131n 0 975.231n {vdd} 977.45n {vdd}
+ 977.55n 0 980.132n 0 980.232n {vdd} 982.45n {vdd} 982.55n 0 985.133n 0
+ 985.233n {vdd} 987.45n {vdd} 987.55n 0 990.134n 0 990.234n {vdd} 992.45n {vdd}
+ 992.55n 0 995.135n 0 995.235n {vdd} 997.45n {vdd} 997.55n 0 1000.136n 0
+ 1000.236n {vdd} 1002.45n {vdd} 1002.55n 0 1005.137n 0 1005.237n {vdd} 1007.45n {vdd}
+ 1007.55n 0 1010.138n 0 1010.238n {vdd} 1012.45n {vdd} 1012.55n 0 1015.139n 0
+ 1015.239n {vdd} 1017.45n {vdd} 1017.55n 0 1020.14n 0 1020.24n {vdd} 1022.45n {vdd}
+ 1022.55n 0 1025.15n 0 1025.25n {vdd} 1027.45n {vdd} 1027.55n 0 1030.2n 0
+ 1030.3n {vdd} 1032.45n {vdd} 1032.55n 0 1035.25n 0 1035.35n {vdd} 1037.45n {vdd}
+ 1037.55n 0 1039.95n 0 1040.05n {vdd} 1049.95n {vdd} 1050.05n 0 1059.95n 0
+ 1060.05n {vdd} 1069.95n {vdd} 1070.05n 0 1159.95n 0 1160.05n {vdd} 1169.95n {vdd}
+ 1170.05n 0 1179.95n 0 1180.05n {vdd} 1189.95n {vdd} 1190.05n 0 1199.95n 0
+ 1200.05n {vdd} 1209.95n {vdd} 1210.05n 0 1219.95n 0 1220.05n {vdd} 1229.95n {vdd}
+ 1230.05n 0 1239.95n 0 1240.05n {vdd} 1249.95n {vdd} 1250.05n 0 1259.95n 0
+ 1260.05n {vdd} 1269.95n {vdd} 1270.05n 0
+ )
rfb fb_src fb_in 50

* drivers
* In the loop ref comes from the DTC's restoring inverter and fb from the MMD's retiming flip-flop. A buf_4
* stands in for either, and the two are equal so that any offset measured is the detector's own.
xref_drive ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_4
xfb_drive fb_in vss vss vdd vdd fb sky130_fd_sc_hd__buf_4
cw_ref ref vss 5f
cw_fb fb vss 5f

* enable from the logic
ven en_src vss pwl(0 {vdd} 1190n {vdd} 1190.1n 0 1230n 0 1230.1n {vdd})
xen_drive en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xdut ref fb en up upb dn dnb early inwin vdd_pfd vss pfd

* charge pump and loop filter
* The pump's switch gates are the load that matters here. Because Kvco is negative, up drives the pump's dn.
* The pump's mirror gate comes from a diode at the bias block's 10 uA, and vctrl starts at the preset level.
* Trim 8, the nominal 50 uA, is tied to the rails.
xcp dn dnb up upb vss vss vss vdd cp_en vss vpre vctrl vc1 nbias vdd vss cp
xfilter vctrl vc1 vss loop_filter
inbias vdd nbias 10u
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpre pre_src vss {0.45 * vdd}
rpre pre_src vpre 50
vcp_en cp_en_src vss {vdd}
rcp_en cp_en_src cp_en_in 50
xcp_en_drive cp_en_in vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2
.ic v(vctrl)={0.45 * vdd} v(vc1)={0.45 * vdd}

* logic input buffers
xload_early early vss vss vdd vdd early_logic sky130_fd_sc_hd__buf_2
xload_inwin inwin vss vss vdd vdd inwin_logic sky130_fd_sc_hd__buf_2

* The arbiter resolves picoseconds, so the truncation error is held tighter than the default.
.option trtol=1
.tran 1p 1280n 0 200p

.control
run
set wr_singlescale
set wr_vecnames
wrdata pfd.txt v(ref_src) v(fb_src) v(en) v(up) v(dn) v(early) v(inwin) v(vdd_pfd) i(vpfd) v(vctrl)
.endc

.end
