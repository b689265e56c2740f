if {[catch {
    drc off
    load small_pair -silent
    set unit0 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.0 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1]
    snap internal
    getcell $unit0 child 0 0 parent 0 -331
    getcell $unit0 child 0 0 parent 270 -331
    getcell $unit0 child 0 0 parent 540 -331
    getcell $unit0 child 0 0 parent 810 -331
    getcell $unit0 v child 0 0 parent 0 -1347
    getcell $unit0 v child 0 0 parent 270 -1347
    getcell $unit0 v child 0 0 parent 540 -1347
    getcell $unit0 v child 0 0 parent 810 -1347
    getcell $unit0 child 0 0 parent 0 -2429
    getcell $unit0 child 0 0 parent 270 -2429
    getcell $unit0 child 0 0 parent 540 -2429
    getcell $unit0 child 0 0 parent 810 -2429
    getcell $unit0 v child 0 0 parent 0 -3445
    getcell $unit0 v child 0 0 parent 270 -3445
    getcell $unit0 v child 0 0 parent 540 -3445
    getcell $unit0 v child 0 0 parent 810 -3445
    box -102 -210 -56 -68
    paint metal1
    box -105 -132 -53 -68
    paint metal1
    box -105 -126 -53 -74
    paint via1
    box 56 -210 102 -68
    paint metal1
    box 53 -132 105 -68
    paint metal1
    box 53 -126 105 -74
    paint via1
    box -23 -610 23 -468
    paint metal1
    box -26 -610 26 -546
    paint metal1
    box -26 -604 26 -552
    paint via1
    box 168 -210 214 -68
    paint metal1
    box 165 -132 217 -68
    paint metal1
    box 165 -126 217 -74
    paint via1
    box 326 -210 372 -68
    paint metal1
    box 323 -132 375 -68
    paint metal1
    box 323 -126 375 -74
    paint via1
    box 247 -610 293 -468
    paint metal1
    box 244 -610 296 -546
    paint metal1
    box 244 -604 296 -552
    paint via1
    box 438 -210 484 -68
    paint metal1
    box 435 -132 487 -68
    paint metal1
    box 435 -126 487 -74
    paint via1
    box 596 -210 642 -68
    paint metal1
    box 593 -132 645 -68
    paint metal1
    box 593 -126 645 -74
    paint via1
    box 517 -610 563 -468
    paint metal1
    box 514 -610 566 -546
    paint metal1
    box 514 -604 566 -552
    paint via1
    box 708 -210 754 -68
    paint metal1
    box 705 -132 757 -68
    paint metal1
    box 705 -126 757 -74
    paint via1
    box 866 -210 912 -68
    paint metal1
    box 863 -132 915 -68
    paint metal1
    box 863 -126 915 -74
    paint via1
    box 787 -610 833 -468
    paint metal1
    box 784 -610 836 -546
    paint metal1
    box 784 -604 836 -552
    paint via1
    box -102 -1850 -56 -1468
    paint metal1
    box -105 -1850 -53 -1786
    paint metal1
    box -105 -1844 -53 -1792
    paint via1
    box 56 -1850 102 -1468
    paint metal1
    box 53 -1850 105 -1786
    paint metal1
    box 53 -1844 105 -1792
    paint via1
    box -23 -1210 23 -828
    paint metal1
    box -26 -892 26 -828
    paint metal1
    box -26 -886 26 -834
    paint via1
    box 168 -1850 214 -1468
    paint metal1
    box 165 -1850 217 -1786
    paint metal1
    box 165 -1844 217 -1792
    paint via1
    box 326 -1610 372 -1468
    paint metal1
    box 323 -1610 375 -1546
    paint metal1
    box 323 -1604 375 -1552
    paint via1
    box 247 -1210 293 -948
    paint metal1
    box 244 -1012 296 -948
    paint metal1
    box 244 -1006 296 -954
    paint via1
    box 438 -1850 484 -1468
    paint metal1
    box 435 -1850 487 -1786
    paint metal1
    box 435 -1844 487 -1792
    paint via1
    box 596 -1730 642 -1468
    paint metal1
    box 593 -1730 645 -1666
    paint metal1
    box 593 -1724 645 -1672
    paint via1
    box 517 -1210 563 -1068
    paint metal1
    box 514 -1132 566 -1068
    paint metal1
    box 514 -1126 566 -1074
    paint via1
    box 708 -1850 754 -1468
    paint metal1
    box 705 -1850 757 -1786
    paint metal1
    box 705 -1844 757 -1792
    paint via1
    box 866 -1850 912 -1468
    paint metal1
    box 863 -1850 915 -1786
    paint metal1
    box 863 -1844 915 -1792
    paint via1
    box 787 -1210 833 -828
    paint metal1
    box 784 -892 836 -828
    paint metal1
    box 784 -886 836 -834
    paint via1
    box -102 -2308 -56 -2166
    paint metal1
    box -105 -2230 -53 -2166
    paint metal1
    box -105 -2224 -53 -2172
    paint via1
    box 56 -2308 102 -2166
    paint metal1
    box 53 -2230 105 -2166
    paint metal1
    box 53 -2224 105 -2172
    paint via1
    box -23 -2948 23 -2566
    paint metal1
    box -26 -2948 26 -2884
    paint metal1
    box -26 -2942 26 -2890
    paint via1
    box 168 -2308 214 -2166
    paint metal1
    box 165 -2230 217 -2166
    paint metal1
    box 165 -2224 217 -2172
    paint via1
    box 326 -2308 372 -2046
    paint metal1
    box 323 -2110 375 -2046
    paint metal1
    box 323 -2104 375 -2052
    paint via1
    box 247 -2828 293 -2566
    paint metal1
    box 244 -2828 296 -2764
    paint metal1
    box 244 -2822 296 -2770
    paint via1
    box 438 -2308 484 -2166
    paint metal1
    box 435 -2230 487 -2166
    paint metal1
    box 435 -2224 487 -2172
    paint via1
    box 596 -2308 642 -1926
    paint metal1
    box 593 -1990 645 -1926
    paint metal1
    box 593 -1984 645 -1932
    paint via1
    box 517 -2708 563 -2566
    paint metal1
    box 514 -2708 566 -2644
    paint metal1
    box 514 -2702 566 -2650
    paint via1
    box 708 -2308 754 -2166
    paint metal1
    box 705 -2230 757 -2166
    paint metal1
    box 705 -2224 757 -2172
    paint via1
    box 866 -2308 912 -2166
    paint metal1
    box 863 -2230 915 -2166
    paint metal1
    box 863 -2224 915 -2172
    paint via1
    box 787 -2948 833 -2566
    paint metal1
    box 784 -2948 836 -2884
    paint metal1
    box 784 -2942 836 -2890
    paint via1
    box -102 -3708 -56 -3566
    paint metal1
    box -105 -3708 -53 -3644
    paint metal1
    box -105 -3702 -53 -3650
    paint via1
    box 56 -3708 102 -3566
    paint metal1
    box 53 -3708 105 -3644
    paint metal1
    box 53 -3702 105 -3650
    paint via1
    box -23 -3308 23 -3166
    paint metal1
    box -26 -3230 26 -3166
    paint metal1
    box -26 -3224 26 -3172
    paint via1
    box 168 -3708 214 -3566
    paint metal1
    box 165 -3708 217 -3644
    paint metal1
    box 165 -3702 217 -3650
    paint via1
    box 326 -3708 372 -3566
    paint metal1
    box 323 -3708 375 -3644
    paint metal1
    box 323 -3702 375 -3650
    paint via1
    box 247 -3308 293 -3166
    paint metal1
    box 244 -3230 296 -3166
    paint metal1
    box 244 -3224 296 -3172
    paint via1
    box 438 -3708 484 -3566
    paint metal1
    box 435 -3708 487 -3644
    paint metal1
    box 435 -3702 487 -3650
    paint via1
    box 596 -3708 642 -3566
    paint metal1
    box 593 -3708 645 -3644
    paint metal1
    box 593 -3702 645 -3650
    paint via1
    box 517 -3308 563 -3166
    paint metal1
    box 514 -3230 566 -3166
    paint metal1
    box 514 -3224 566 -3172
    paint via1
    box 708 -3708 754 -3566
    paint metal1
    box 705 -3708 757 -3644
    paint metal1
    box 705 -3702 757 -3650
    paint via1
    box 866 -3708 912 -3566
    paint metal1
    box 863 -3708 915 -3644
    paint metal1
    box 863 -3702 915 -3650
    paint via1
    box 787 -3308 833 -3166
    paint metal1
    box 784 -3230 836 -3166
    paint metal1
    box 784 -3224 836 -3172
    paint via1
    box 1098 -3708 1150 -68
    paint metal1
    box 1098 -132 1150 -68
    paint metal1
    box 1098 -126 1150 -74
    paint via1
    box 1098 -610 1150 -546
    paint metal1
    box 1098 -604 1150 -552
    paint via1
    box 1098 -1850 1150 -1786
    paint metal1
    box 1098 -1844 1150 -1792
    paint via1
    box 1098 -892 1150 -828
    paint metal1
    box 1098 -886 1150 -834
    paint via1
    box 1098 -2230 1150 -2166
    paint metal1
    box 1098 -2224 1150 -2172
    paint via1
    box 1098 -2948 1150 -2884
    paint metal1
    box 1098 -2942 1150 -2890
    paint via1
    box 1098 -3708 1150 -3644
    paint metal1
    box 1098 -3702 1150 -3650
    paint via1
    box 1098 -3230 1150 -3166
    paint metal1
    box 1098 -3224 1150 -3172
    paint via1
    box 1218 -1990 1270 -1546
    paint metal1
    box 1218 -1610 1270 -1546
    paint metal1
    box 1218 -1604 1270 -1552
    paint via1
    box 1218 -1990 1270 -1926
    paint metal1
    box 1218 -1984 1270 -1932
    paint via1
    box 1338 -2110 1390 -1666
    paint metal1
    box 1338 -1730 1390 -1666
    paint metal1
    box 1338 -1724 1390 -1672
    paint via1
    box 1338 -2110 1390 -2046
    paint metal1
    box 1338 -2104 1390 -2052
    paint via1
    box 1458 -2708 1510 -948
    paint metal1
    box 1458 -1012 1510 -948
    paint metal1
    box 1458 -1006 1510 -954
    paint via1
    box 1458 -2708 1510 -2644
    paint metal1
    box 1458 -2702 1510 -2650
    paint via1
    box 1578 -2828 1630 -1068
    paint metal1
    box 1578 -1132 1630 -1068
    paint metal1
    box 1578 -1126 1630 -1074
    paint via1
    box 1578 -2828 1630 -2764
    paint metal1
    box 1578 -2822 1630 -2770
    paint via1
    box -280 -140 1210 -60
    paint metal2
    box -280 -618 1210 -538
    paint metal2
    box -165 -1618 1330 -1538
    paint metal2
    box -165 -1738 1450 -1658
    paint metal2
    box -280 -1858 1210 -1778
    paint metal2
    box -280 -900 1210 -820
    paint metal2
    box -165 -1020 1570 -940
    paint metal2
    box -165 -1140 1690 -1060
    paint metal2
    box -165 -1998 1330 -1918
    paint metal2
    box -165 -2118 1450 -2038
    paint metal2
    box -280 -2238 1210 -2158
    paint metal2
    box -165 -2716 1570 -2636
    paint metal2
    box -165 -2836 1690 -2756
    paint metal2
    box -280 -2956 1210 -2876
    paint metal2
    box -280 -3716 1210 -3636
    paint metal2
    box -280 -3238 1210 -3158
    paint metal2
    box -220 -760 1030 -678
    paint psubdiff
    box -220 -760 1030 -678
    paint locali
    box -110 -736 920 -702
    paint psubdiffcont
    box -211 -736 -177 -702
    paint viali
    box -220 -892 -168 -546
    paint metal1
    box -220 -610 -168 -546
    paint metal1
    box -220 -604 -168 -552
    paint via1
    box -220 -892 -168 -828
    paint metal1
    box -220 -886 -168 -834
    paint via1
    box 987 -736 1021 -702
    paint viali
    box 978 -892 1030 -546
    paint metal1
    box 978 -610 1030 -546
    paint metal1
    box 978 -604 1030 -552
    paint via1
    box 978 -892 1030 -828
    paint metal1
    box 978 -886 1030 -834
    paint via1
    box -220 -3098 1030 -3016
    paint psubdiff
    box -220 -3098 1030 -3016
    paint locali
    box -110 -3074 920 -3040
    paint psubdiffcont
    box -211 -3074 -177 -3040
    paint viali
    box -220 -3230 -168 -2884
    paint metal1
    box -220 -2948 -168 -2884
    paint metal1
    box -220 -2942 -168 -2890
    paint via1
    box -220 -3230 -168 -3166
    paint metal1
    box -220 -3224 -168 -3172
    paint via1
    box 987 -3074 1021 -3040
    paint viali
    box 978 -3230 1030 -2884
    paint metal1
    box 978 -2948 1030 -2884
    paint metal1
    box 978 -2942 1030 -2890
    paint via1
    box 978 -3230 1030 -3166
    paint metal1
    box 978 -3224 1030 -3172
    paint via1
    box -442 -3878 -360 162
    paint psubdiff
    box 1770 -3878 1852 162
    paint psubdiff
    box -360 -3878 1770 -3796
    paint psubdiff
    box -360 80 1770 162
    paint psubdiff
    box -442 -3878 -360 162
    paint locali
    box 1770 -3878 1852 162
    paint locali
    box -360 -3878 1770 -3796
    paint locali
    box -360 80 1770 162
    paint locali
    box -442 -3878 -360 162
    paint metal1
    box 1770 -3878 1852 162
    paint metal1
    box -360 -3878 1770 -3796
    paint metal1
    box -360 80 1770 162
    paint metal1
    box -418 -3768 -384 52
    paint psubdiffcont
    box 1794 -3768 1828 52
    paint psubdiffcont
    box -332 -3854 1742 -3820
    paint psubdiffcont
    box -332 104 1742 138
    paint psubdiffcont
    box -418 -3768 -384 52
    paint viali
    box 1794 -3768 1828 52
    paint viali
    box -332 -3854 1742 -3820
    paint viali
    box -332 104 1742 138
    paint viali
    box -447 -140 1210 -60
    paint metal2
    box -427 -132 -375 -68
    paint metal1
    box -427 -126 -375 -74
    paint via1
    box -447 -618 1210 -538
    paint metal2
    box -427 -610 -375 -546
    paint metal1
    box -427 -604 -375 -552
    paint via1
    box -447 -1858 1210 -1778
    paint metal2
    box -427 -1850 -375 -1786
    paint metal1
    box -427 -1844 -375 -1792
    paint via1
    box -447 -900 1210 -820
    paint metal2
    box -427 -892 -375 -828
    paint metal1
    box -427 -886 -375 -834
    paint via1
    box -447 -2238 1210 -2158
    paint metal2
    box -427 -2230 -375 -2166
    paint metal1
    box -427 -2224 -375 -2172
    paint via1
    box -447 -2956 1210 -2876
    paint metal2
    box -427 -2948 -375 -2884
    paint metal1
    box -427 -2942 -375 -2890
    paint via1
    box -447 -3716 1210 -3636
    paint metal2
    box -427 -3708 -375 -3644
    paint metal1
    box -427 -3702 -375 -3650
    paint via1
    box -447 -3238 1210 -3158
    paint metal2
    box -427 -3230 -375 -3166
    paint metal1
    box -427 -3224 -375 -3172
    paint via1
    box -165 -1618 1330 -1538
    label DA FreeSans 80 0 0 0 c metal2
    port make 1
    box -165 -1738 1450 -1658
    label DB FreeSans 80 0 0 0 c metal2
    port make 2
    box -165 -1020 1570 -940
    label GA FreeSans 80 0 0 0 c metal2
    port make 3
    box -165 -1140 1690 -1060
    label GB FreeSans 80 0 0 0 c metal2
    port make 4
    box -280 -140 1210 -60
    label VSS FreeSans 80 0 0 0 c metal2
    port make 5
    gds datestamp 0
    gds write small_pair.gds
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "cuecell-drc-count [drc list count total]"
    puts "cuecell-drc-why"
    select top cell
    drc why
    puts "cuecell-drc-why-end"
    save small_pair
    writeall force small_pair $unit0
} message]} {
    puts "cuecell-tcl-error $message"
} else {
    puts "cuecell-done"
}
quit -noprompt
