* ota: written by linsize netlist from designs/ota/sizing.toml; edit the sizing, not this file
.subckt ota inp inn out ibias vdd vss
* ROW PAIR
XDpair_1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=0.29 sb=24.8 sd=0
XDpair_2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=1.58 sb=23.51 sd=0
XM1_1 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=2.87 sb=22.22 sd=0
XM1_2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=4.16 sb=20.93 sd=0
XM1_3 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=5.45 sb=19.64 sd=0
XM1_4 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=6.74 sb=18.35 sd=0
XM2_1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=8.03 sb=17.06 sd=0
XM2_2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=9.32 sb=15.77 sd=0
XM2_3 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=10.61 sb=14.48 sd=0
XM2_4 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=11.9 sb=13.19 sd=0
XM2_5 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=13.19 sb=11.9 sd=0
XM2_6 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=14.48 sb=10.61 sd=0
XM2_7 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=15.77 sb=9.32 sd=0
XM2_8 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=17.06 sb=8.03 sd=0
XM1_5 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=18.35 sb=6.74 sd=0
XM1_6 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=19.64 sb=5.45 sd=0
XM1_7 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=20.93 sb=4.16 sd=0
XM1_8 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=22.22 sb=2.87 sd=0
XDpair_3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=23.51 sb=1.58 sd=0
XDpair_4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0.0773333 nrs=0.0773333 sa=24.8 sb=0.29 sd=0
* ROW LOAD
XDload_1 n2 vdd n2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=0.29 sb=16.67 sd=0
XM3_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=2.63 sb=14.33 sd=0
XM3_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=4.97 sb=11.99 sd=0
XM3_3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=7.31 sb=9.65 sd=0
XM4_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=9.65 sb=7.31 sd=0
XM4_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=11.99 sb=4.97 sd=0
XM4_3 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=14.33 sb=2.63 sd=0
XDload_2 n1 vdd n1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.45 l=2.05 nf=1 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 nrd=0.084058 nrs=0.084058 sa=16.67 sb=0.29 sd=0
* ROW SINK
XDsink_1 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=0.29 sb=65.25 sd=0
XM7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=2.53 sb=63.01 sd=0
XM7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=4.77 sb=60.77 sd=0
XM7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=7.01 sb=58.53 sd=0
XM7_4 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=9.25 sb=56.29 sd=0
XM7_5 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=11.49 sb=54.05 sd=0
XM7_6 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=13.73 sb=51.81 sd=0
XM7_7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=15.97 sb=49.57 sd=0
XM7_8 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=18.21 sb=47.33 sd=0
XM7_9 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=20.45 sb=45.09 sd=0
XM7_10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=22.69 sb=42.85 sd=0
XM7_11 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=24.93 sb=40.61 sd=0
XM5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=27.17 sb=38.37 sd=0
XM5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=29.41 sb=36.13 sd=0
XM6_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=31.65 sb=33.89 sd=0
XM6_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=33.89 sb=31.65 sd=0
XM6_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=36.13 sb=29.41 sd=0
XM6_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=38.37 sb=27.17 sd=0
XM7_12 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=40.61 sb=24.93 sd=0
XM7_13 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=42.85 sb=22.69 sd=0
XM7_14 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=45.09 sb=20.45 sd=0
XM7_15 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=47.33 sb=18.21 sd=0
XM7_16 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=49.57 sb=15.97 sd=0
XM7_17 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=51.81 sb=13.73 sd=0
XM7_18 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=54.05 sb=11.49 sd=0
XM7_19 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=56.29 sb=9.25 sd=0
XM7_20 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=58.53 sb=7.01 sd=0
XM7_21 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=60.77 sb=4.77 sd=0
XM7_22 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=63.01 sb=2.53 sd=0
XDsink_2 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.95 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.165714 nrs=0.165714 sa=65.25 sb=0.29 sd=0
* ROW DRIVER
XDdriver_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0.29 sb=28.81 sd=0
XM8_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=1.53 sb=27.57 sd=0
XM8_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=2.77 sb=26.33 sd=0
XM8_3 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=4.01 sb=25.09 sd=0
XM8_4 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=5.25 sb=23.85 sd=0
XM8_5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=6.49 sb=22.61 sd=0
XM8_6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=7.73 sb=21.37 sd=0
XM8_7 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=8.97 sb=20.13 sd=0
XM8_8 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=10.21 sb=18.89 sd=0
XM8_9 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=11.45 sb=17.65 sd=0
XM8_10 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=12.69 sb=16.41 sd=0
XM8_11 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=13.93 sb=15.17 sd=0
XM8_12 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=15.17 sb=13.93 sd=0
XM8_13 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=16.41 sb=12.69 sd=0
XM8_14 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=17.65 sb=11.45 sd=0
XM8_15 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=18.89 sb=10.21 sd=0
XM8_16 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=20.13 sb=8.97 sd=0
XM8_17 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=21.37 sb=7.73 sd=0
XM8_18 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=22.61 sb=6.49 sd=0
XM8_19 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=23.85 sb=5.25 sd=0
XM8_20 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=25.09 sb=4.01 sd=0
XM8_21 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=26.33 sb=2.77 sd=0
XM8_22 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=27.57 sb=1.53 sd=0
XDdriver_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.95 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=28.81 sb=0.29 sd=0
* PASSIVES
XCM_1 nz out sky130_fd_pr__cap_mim_m3_1 w=19.84 l=13.3
XRZ n1 nz vss sky130_fd_pr__res_high_po_0p35 l=18.5
.ends ota
