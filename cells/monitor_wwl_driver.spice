* Write-wordline driver of a monitor row: wwl_driver with every width sixteen times, for the sixteen monitors
.subckt monitor_wwl_driver sel wwl wwlb vdd vss

* local inverse
xmp0 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmn0 selb sel vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* A monitor row carries sixteen monitors, each with as many write gates as a
* bitcell row's column or more, so every device is sixteen times the bitcell
* row's driver. Every device is drawn as fingers (WWL's pull-down as
* 3 x 2.24 um), and the wire comes from extraction.
xmp1 wwlb sel vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ slow rise, as the bitcell row's driver
xmn1 wwlb sel vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 wwl selb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3 wwl selb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=4 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ slow fall over the sixteen monitors' gates
.ends monitor_wwl_driver
