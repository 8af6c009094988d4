* ota: written by linsize netlist from designs/ota/sizing.toml; edit the sizing, not this file
.subckt ota inp inn out ibias vdd vss
* ROW PAIR
XDpair_1 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=0.29 sb=26.39 sd=0
XDpair_2 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=2.03 sb=24.65 sd=0
XM1_1 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=3.77 sb=22.91 sd=0
XM1_2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=5.51 sb=21.17 sd=0
XM1_3 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=7.25 sb=19.43 sd=0
XM2_1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=8.99 sb=17.69 sd=0
XM2_2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=10.73 sb=15.95 sd=0
XM2_3 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=12.47 sb=14.21 sd=0
XM2_4 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=14.21 sb=12.47 sd=0
XM2_5 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=15.95 sb=10.73 sd=0
XM2_6 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=17.69 sb=8.99 sd=0
XM1_4 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=19.43 sb=7.25 sd=0
XM1_5 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=21.17 sb=5.51 sd=0
XM1_6 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=22.91 sb=3.77 sd=0
XDpair_3 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=24.65 sb=2.03 sd=0
XDpair_4 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=5.65 l=1.45 nf=1 ad=1.6385 as=1.6385 pd=11.88 ps=11.88 nrd=0.0513274 nrs=0.0513274 sa=26.39 sb=0.29 sd=0
* ROW LOAD
XDload_1 n2 vdd n2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=0.29 sb=11.07 sd=0
XM3_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=1.83 sb=9.53 sd=0
XM3_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=3.37 sb=7.99 sd=0
XM3_3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=4.91 sb=6.45 sd=0
XM4_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=6.45 sb=4.91 sd=0
XM4_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=7.99 sb=3.37 sd=0
XM4_3 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=9.53 sb=1.83 sd=0
XDload_2 n1 vdd n1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.65 l=1.25 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 nrd=0.109434 nrs=0.109434 sa=11.07 sb=0.29 sd=0
* ROW SINK
XDsink_1 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=0.29 sb=26.16 sd=0
XM7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=2.28 sb=24.17 sd=0
XM7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=4.27 sb=22.18 sd=0
XM7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=6.26 sb=20.19 sd=0
XM7_4 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=8.25 sb=18.2 sd=0
XM7_5 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=10.24 sb=16.21 sd=0
XM6_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=12.23 sb=14.22 sd=0
XM6_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=14.22 sb=12.23 sd=0
XM7_6 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=16.21 sb=10.24 sd=0
XM7_7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=18.2 sb=8.25 sd=0
XM7_8 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=20.19 sb=6.26 sd=0
XM7_9 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=22.18 sb=4.27 sd=0
XM7_10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=24.17 sb=2.28 sd=0
XDsink_2 out vss out vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=26.16 sb=0.29 sd=0
XDsink_3 ibias vss ibias vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=0.29 sb=26.16 sd=0
XM6_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=2.28 sb=24.17 sd=0
XM7_11 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=4.27 sb=22.18 sd=0
XM7_12 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=6.26 sb=20.19 sd=0
XM7_13 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=8.25 sb=18.2 sd=0
XM7_14 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=10.24 sb=16.21 sd=0
XM7_15 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=12.23 sb=14.22 sd=0
XM7_16 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=14.22 sb=12.23 sd=0
XM7_17 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=16.21 sb=10.24 sd=0
XM7_18 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=18.2 sb=8.25 sd=0
XM7_19 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=20.19 sb=6.26 sd=0
XM7_20 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=22.18 sb=4.27 sd=0
XM5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=24.17 sb=2.28 sd=0
XDsink_4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=26.16 sb=0.29 sd=0
XDsink_5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=0.29 sb=26.16 sd=0
XM7_21 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=2.28 sb=24.17 sd=0
XM7_22 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=4.27 sb=22.18 sd=0
XM7_23 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=6.26 sb=20.19 sd=0
XM7_24 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=8.25 sb=18.2 sd=0
XM5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=10.24 sb=16.21 sd=0
XM5_3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=12.23 sb=14.22 sd=0
XM6_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=14.22 sb=12.23 sd=0
XM6_5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=16.21 sb=10.24 sd=0
XM7_25 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=18.2 sb=8.25 sd=0
XM7_26 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=20.19 sb=6.26 sd=0
XM7_27 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=22.18 sb=4.27 sd=0
XM7_28 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=24.17 sb=2.28 sd=0
XDsink_6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=1.7 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.152632 nrs=0.152632 sa=26.16 sb=0.29 sd=0
* ROW DRIVER
XDdriver_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=0.29 sb=16.41 sd=0
XM8_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=1.53 sb=15.17 sd=0
XM8_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=2.77 sb=13.93 sd=0
XM8_3 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=4.01 sb=12.69 sd=0
XM8_4 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=5.25 sb=11.45 sd=0
XM8_5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=6.49 sb=10.21 sd=0
XM8_6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=7.73 sb=8.97 sd=0
XM8_7 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=8.97 sb=7.73 sd=0
XM8_8 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=10.21 sb=6.49 sd=0
XM8_9 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=11.45 sb=5.25 sd=0
XM8_10 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=12.69 sb=4.01 sd=0
XM8_11 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=13.93 sb=2.77 sd=0
XM8_12 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=15.17 sb=1.53 sd=0
XDdriver_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.95 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446154 nrs=0.0446154 sa=16.41 sb=0.29 sd=0
* PASSIVES
XCM_1 nz out sky130_fd_pr__cap_mim_m3_1 w=9.72 l=15.16
XCM_2 nz out sky130_fd_pr__cap_mim_m3_1 w=9.72 l=15.16
XRZ n1 nz vss sky130_fd_pr__res_high_po_0p35 l=13.5
.ends ota
