* ota: written by linsize netlist from designs/ota/sizing.toml; edit the sizing, not this file
.subckt ota inp inn out ibias vdd vss
* ROW PAIR
XDpair_1 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0.29 sb=19.64 sd=0
XDpair_2 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=1.58 sb=18.35 sd=0
XM1_1 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=2.87 sb=17.06 sd=0
XM1_2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=4.16 sb=15.77 sd=0
XM1_3 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=5.45 sb=14.48 sd=0
XM2_1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=6.74 sb=13.19 sd=0
XM2_2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=8.03 sb=11.9 sd=0
XM2_3 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=9.32 sb=10.61 sd=0
XM2_4 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=10.61 sb=9.32 sd=0
XM2_5 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=11.9 sb=8.03 sd=0
XM2_6 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=13.19 sb=6.74 sd=0
XM1_4 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=14.48 sb=5.45 sd=0
XM1_5 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=15.77 sb=4.16 sd=0
XM1_6 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=17.06 sb=2.87 sd=0
XDpair_3 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=18.35 sb=1.58 sd=0
XDpair_4 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=19.64 sb=0.29 sd=0
* ROW LOAD
XDload_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0.29 sb=16.4 sd=0
XM3_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=2.08 sb=14.61 sd=0
XM3_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=3.87 sb=12.82 sd=0
XM3_3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=5.66 sb=11.03 sd=0
XM3_4 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=7.45 sb=9.24 sd=0
XM4_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=9.24 sb=7.45 sd=0
XM4_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=11.03 sb=5.66 sd=0
XM4_3 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=12.82 sb=3.87 sd=0
XM4_4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=14.61 sb=2.08 sd=0
XDload_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=16.4 sb=0.29 sd=0
* ROW SINK
XDsink_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0.29 sb=75.86 sd=0
XM7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=2.58 sb=73.57 sd=0
XM7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=4.87 sb=71.28 sd=0
XM7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=7.16 sb=68.99 sd=0
XM7_4 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=9.45 sb=66.7 sd=0
XM7_5 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=11.74 sb=64.41 sd=0
XM7_6 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=14.03 sb=62.12 sd=0
XM7_7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=16.32 sb=59.83 sd=0
XM7_8 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=18.61 sb=57.54 sd=0
XM7_9 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=20.9 sb=55.25 sd=0
XM7_10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=23.19 sb=52.96 sd=0
XM7_11 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=25.48 sb=50.67 sd=0
XM7_12 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=27.77 sb=48.38 sd=0
XM5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=30.06 sb=46.09 sd=0
XM5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=32.35 sb=43.8 sd=0
XM5_3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=34.64 sb=41.51 sd=0
XM5_4 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=36.93 sb=39.22 sd=0
XM6_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=39.22 sb=36.93 sd=0
XM6_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=41.51 sb=34.64 sd=0
XM6_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=43.8 sb=32.35 sd=0
XM6_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=46.09 sb=30.06 sd=0
XM7_13 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=48.38 sb=27.77 sd=0
XM7_14 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=50.67 sb=25.48 sd=0
XM7_15 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=52.96 sb=23.19 sd=0
XM7_16 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=55.25 sb=20.9 sd=0
XM7_17 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=57.54 sb=18.61 sd=0
XM7_18 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=59.83 sb=16.32 sd=0
XM7_19 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=62.12 sb=14.03 sd=0
XM7_20 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=64.41 sb=11.74 sd=0
XM7_21 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=66.7 sb=9.45 sd=0
XM7_22 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=68.99 sb=7.16 sd=0
XM7_23 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=71.28 sb=4.87 sd=0
XM7_24 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=73.57 sb=2.58 sd=0
XDsink_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=75.86 sb=0.29 sd=0
* ROW DRIVER
XDdriver_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0.29 sb=45.04 sd=0
XM8_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=2.08 sb=43.25 sd=0
XM8_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=3.87 sb=41.46 sd=0
XM8_3 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=5.66 sb=39.67 sd=0
XM8_4 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=7.45 sb=37.88 sd=0
XM8_5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=9.24 sb=36.09 sd=0
XM8_6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=11.03 sb=34.3 sd=0
XM8_7 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=12.82 sb=32.51 sd=0
XM8_8 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=14.61 sb=30.72 sd=0
XM8_9 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=16.4 sb=28.93 sd=0
XM8_10 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=18.19 sb=27.14 sd=0
XM8_11 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=19.98 sb=25.35 sd=0
XM8_12 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=21.77 sb=23.56 sd=0
XM8_13 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=23.56 sb=21.77 sd=0
XM8_14 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=25.35 sb=19.98 sd=0
XM8_15 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=27.14 sb=18.19 sd=0
XM8_16 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=28.93 sb=16.4 sd=0
XM8_17 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=30.72 sb=14.61 sd=0
XM8_18 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=32.51 sb=12.82 sd=0
XM8_19 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=34.3 sb=11.03 sd=0
XM8_20 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=36.09 sb=9.24 sd=0
XM8_21 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=37.88 sb=7.45 sd=0
XM8_22 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=39.67 sb=5.66 sd=0
XM8_23 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=41.46 sb=3.87 sd=0
XM8_24 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=43.25 sb=2.08 sd=0
XDdriver_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=45.04 sb=0.29 sd=0
* PASSIVES
XCM nz out sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRZ n1 nz vss sky130_fd_pr__res_high_po_0p35 l=11
.ends ota
