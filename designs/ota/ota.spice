* ota: written by linsize netlist from designs/ota/sizing.toml; edit the sizing, not this file
.subckt ota inp inn out ibias vdd vss
* ROW PAIR
XDpair_1 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=0.29 sb=35.71 sd=0
XDpair_2 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=1.83 sb=34.17 sd=0
XM1_1 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=3.37 sb=32.63 sd=0
XM1_2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=4.91 sb=31.09 sd=0
XM1_3 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=6.45 sb=29.55 sd=0
XM1_4 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=7.99 sb=28.01 sd=0
XM1_5 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=9.53 sb=26.47 sd=0
XM2_1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=11.07 sb=24.93 sd=0
XM2_2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=12.61 sb=23.39 sd=0
XM2_3 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=14.15 sb=21.85 sd=0
XM2_4 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=15.69 sb=20.31 sd=0
XM2_5 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=17.23 sb=18.77 sd=0
XM2_6 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=18.77 sb=17.23 sd=0
XM2_7 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=20.31 sb=15.69 sd=0
XM2_8 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=21.85 sb=14.15 sd=0
XM2_9 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=23.39 sb=12.61 sd=0
XM2_10 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=24.93 sb=11.07 sd=0
XM1_6 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=26.47 sb=9.53 sd=0
XM1_7 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=28.01 sb=7.99 sd=0
XM1_8 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=29.55 sb=6.45 sd=0
XM1_9 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=31.09 sb=4.91 sd=0
XM1_10 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=32.63 sb=3.37 sd=0
XDpair_3 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=34.17 sb=1.83 sd=0
XDpair_4 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=1.25 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0.0920635 nrs=0.0920635 sa=35.71 sb=0.29 sd=0
* ROW LOAD
XDload_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1.45 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=0.29 sb=8.99 sd=0
XM3_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1.45 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=2.03 sb=7.25 sd=0
XM3_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1.45 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=3.77 sb=5.51 sd=0
XM4_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1.45 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=5.51 sb=3.77 sd=0
XM4_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1.45 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=7.25 sb=2.03 sd=0
XDload_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1.45 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=8.99 sb=0.29 sd=0
* ROW SINK
XDsink_1 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=0.29 sb=68.79 sd=0
XM7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=3.03 sb=66.05 sd=0
XM7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=5.77 sb=63.31 sd=0
XM7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=8.51 sb=60.57 sd=0
XM7_4 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=11.25 sb=57.83 sd=0
XM7_5 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=13.99 sb=55.09 sd=0
XM7_6 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=16.73 sb=52.35 sd=0
XM7_7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=19.47 sb=49.61 sd=0
XM7_8 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=22.21 sb=46.87 sd=0
XM7_9 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=24.95 sb=44.13 sd=0
XM5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=27.69 sb=41.39 sd=0
XM5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=30.43 sb=38.65 sd=0
XM6_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=33.17 sb=35.91 sd=0
XM6_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=35.91 sb=33.17 sd=0
XM6_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=38.65 sb=30.43 sd=0
XM6_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=41.39 sb=27.69 sd=0
XM7_10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=44.13 sb=24.95 sd=0
XM7_11 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=46.87 sb=22.21 sd=0
XM7_12 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=49.61 sb=19.47 sd=0
XM7_13 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=52.35 sb=16.73 sd=0
XM7_14 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=55.09 sb=13.99 sd=0
XM7_15 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=57.83 sb=11.25 sd=0
XM7_16 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=60.57 sb=8.51 sd=0
XM7_17 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=63.31 sb=5.77 sd=0
XM7_18 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=66.05 sb=3.03 sd=0
XDsink_2 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2.45 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.120833 nrs=0.120833 sa=68.79 sb=0.29 sd=0
* ROW DRIVER
XDdriver_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=0.29 sb=22.61 sd=0
XM8_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=1.53 sb=21.37 sd=0
XM8_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=2.77 sb=20.13 sd=0
XM8_3 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=4.01 sb=18.89 sd=0
XM8_4 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=5.25 sb=17.65 sd=0
XM8_5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=6.49 sb=16.41 sd=0
XM8_6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=7.73 sb=15.17 sd=0
XM8_7 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=8.97 sb=13.93 sd=0
XM8_8 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=10.21 sb=12.69 sd=0
XM8_9 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=11.45 sb=11.45 sd=0
XM8_10 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=12.69 sb=10.21 sd=0
XM8_11 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=13.93 sb=8.97 sd=0
XM8_12 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=15.17 sb=7.73 sd=0
XM8_13 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=16.41 sb=6.49 sd=0
XM8_14 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=17.65 sb=5.25 sd=0
XM8_15 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=18.89 sb=4.01 sd=0
XM8_16 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=20.13 sb=2.77 sd=0
XM8_17 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=21.37 sb=1.53 sd=0
XDdriver_2 out vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.95 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.111538 nrs=0.111538 sa=22.61 sb=0.29 sd=0
* PASSIVES
XCM nz out sky130_fd_pr__cap_mim_m3_1 w=15.5 l=17
XRZ n1 nz vss sky130_fd_pr__res_high_po_0p35 l=19
.ends ota
