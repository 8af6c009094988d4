* ota: written by linsize netlist from designs/ota/sizing.toml; edit the sizing, not this file
.subckt ota inp inn out ibias vdd vss
* ROW PAIR
XDpair_1 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=0.29 sb=34.08 sd=0
XDpair_2 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=1.38 sb=32.99 sd=0
XM1_1 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=2.47 sb=31.9 sd=0
XM1_2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=3.56 sb=30.81 sd=0
XM1_3 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=4.65 sb=29.72 sd=0
XM1_4 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=5.74 sb=28.63 sd=0
XM1_5 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=6.83 sb=27.54 sd=0
XM1_6 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=7.92 sb=26.45 sd=0
XM1_7 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=9.01 sb=25.36 sd=0
XM2_1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=10.1 sb=24.27 sd=0
XM2_2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=11.19 sb=23.18 sd=0
XM2_3 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=12.28 sb=22.09 sd=0
XM2_4 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=13.37 sb=21 sd=0
XM2_5 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=14.46 sb=19.91 sd=0
XM2_6 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=15.55 sb=18.82 sd=0
XM2_7 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=16.64 sb=17.73 sd=0
XM2_8 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=17.73 sb=16.64 sd=0
XM2_9 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=18.82 sb=15.55 sd=0
XM2_10 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=19.91 sb=14.46 sd=0
XM2_11 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=21 sb=13.37 sd=0
XM2_12 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=22.09 sb=12.28 sd=0
XM2_13 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=23.18 sb=11.19 sd=0
XM2_14 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=24.27 sb=10.1 sd=0
XM1_8 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=25.36 sb=9.01 sd=0
XM1_9 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=26.45 sb=7.92 sd=0
XM1_10 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=27.54 sb=6.83 sd=0
XM1_11 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=28.63 sb=5.74 sd=0
XM1_12 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=29.72 sb=4.65 sd=0
XM1_13 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=30.81 sb=3.56 sd=0
XM1_14 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=31.9 sb=2.47 sd=0
XDpair_3 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=32.99 sb=1.38 sd=0
XDpair_4 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.45 l=0.8 nf=1 ad=1.2905 as=1.2905 pd=9.48 ps=9.48 nrd=0.0651685 nrs=0.0651685 sa=34.08 sb=0.29 sd=0
* ROW LOAD
XDload_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=0.29 sb=16.4 sd=0
XM3_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=2.08 sb=14.61 sd=0
XM3_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=3.87 sb=12.82 sd=0
XM3_3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=5.66 sb=11.03 sd=0
XM3_4 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=7.45 sb=9.24 sd=0
XM4_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=9.24 sb=7.45 sd=0
XM4_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=11.03 sb=5.66 sd=0
XM4_3 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=12.82 sb=3.87 sd=0
XM4_4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=14.61 sb=2.08 sd=0
XDload_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=16.4 sb=0.29 sd=0
* ROW SINK
XDsink_1 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=0.29 sb=71.28 sd=0
XM7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=2.58 sb=68.99 sd=0
XM7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=4.87 sb=66.7 sd=0
XM7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=7.16 sb=64.41 sd=0
XM7_4 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=9.45 sb=62.12 sd=0
XM7_5 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=11.74 sb=59.83 sd=0
XM7_6 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=14.03 sb=57.54 sd=0
XM7_7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=16.32 sb=55.25 sd=0
XM7_8 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=18.61 sb=52.96 sd=0
XM7_9 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=20.9 sb=50.67 sd=0
XM7_10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=23.19 sb=48.38 sd=0
XM7_11 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=25.48 sb=46.09 sd=0
XM5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=27.77 sb=43.8 sd=0
XM5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=30.06 sb=41.51 sd=0
XM5_3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=32.35 sb=39.22 sd=0
XM5_4 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=34.64 sb=36.93 sd=0
XM6_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=36.93 sb=34.64 sd=0
XM6_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=39.22 sb=32.35 sd=0
XM6_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=41.51 sb=30.06 sd=0
XM6_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=43.8 sb=27.77 sd=0
XM7_12 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=46.09 sb=25.48 sd=0
XM7_13 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=48.38 sb=23.19 sd=0
XM7_14 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=50.67 sb=20.9 sd=0
XM7_15 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=52.96 sb=18.61 sd=0
XM7_16 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=55.25 sb=16.32 sd=0
XM7_17 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=57.54 sb=14.03 sd=0
XM7_18 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=59.83 sb=11.74 sd=0
XM7_19 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=62.12 sb=9.45 sd=0
XM7_20 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=64.41 sb=7.16 sd=0
XM7_21 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=66.7 sb=4.87 sd=0
XM7_22 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=68.99 sb=2.58 sd=0
XDsink_2 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0517857 nrs=0.0517857 sa=71.28 sb=0.29 sd=0
* ROW DRIVER
XDdriver_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=0.29 sb=44.57 sd=0
XM8_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=1.93 sb=42.93 sd=0
XM8_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=3.57 sb=41.29 sd=0
XM8_3 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=5.21 sb=39.65 sd=0
XM8_4 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=6.85 sb=38.01 sd=0
XM8_5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=8.49 sb=36.37 sd=0
XM8_6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=10.13 sb=34.73 sd=0
XM8_7 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=11.77 sb=33.09 sd=0
XM8_8 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=13.41 sb=31.45 sd=0
XM8_9 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=15.05 sb=29.81 sd=0
XM8_10 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=16.69 sb=28.17 sd=0
XM8_11 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=18.33 sb=26.53 sd=0
XM8_12 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=19.97 sb=24.89 sd=0
XM8_13 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=21.61 sb=23.25 sd=0
XM8_14 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=23.25 sb=21.61 sd=0
XM8_15 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=24.89 sb=19.97 sd=0
XM8_16 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=26.53 sb=18.33 sd=0
XM8_17 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=28.17 sb=16.69 sd=0
XM8_18 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=29.81 sb=15.05 sd=0
XM8_19 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=31.45 sb=13.41 sd=0
XM8_20 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=33.09 sb=11.77 sd=0
XM8_21 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=34.73 sb=10.13 sd=0
XM8_22 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=36.37 sb=8.49 sd=0
XM8_23 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=38.01 sb=6.85 sd=0
XM8_24 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=39.65 sb=5.21 sd=0
XM8_25 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=41.29 sb=3.57 sd=0
XM8_26 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=42.93 sb=1.93 sd=0
XDdriver_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=1.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=44.57 sb=0.29 sd=0
* PASSIVES
XCM nz out sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRZ n1 nz vss sky130_fd_pr__res_high_po_0p35 l=8.5
.ends ota
