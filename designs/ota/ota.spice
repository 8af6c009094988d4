* ota: written by linsize netlist from designs/ota/sizing.toml; edit the sizing, not this file
.subckt ota inp inn out ibias vdd vss
* ROW PAIR
XDpair_1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=0.29 sb=18.15 sd=0
XDpair_2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=1.23 sb=17.21 sd=0
XM1_1 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=2.17 sb=16.27 sd=0
XM1_2 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=3.11 sb=15.33 sd=0
XM1_3 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=4.05 sb=14.39 sd=0
XM1_4 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=4.99 sb=13.45 sd=0
XM2_1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=5.93 sb=12.51 sd=0
XM2_2 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=6.87 sb=11.57 sd=0
XM2_3 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=7.81 sb=10.63 sd=0
XM2_4 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=8.75 sb=9.69 sd=0
XM2_5 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=9.69 sb=8.75 sd=0
XM2_6 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=10.63 sb=7.81 sd=0
XM2_7 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=11.57 sb=6.87 sd=0
XM2_8 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=12.51 sb=5.93 sd=0
XM1_5 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=13.45 sb=4.99 sd=0
XM1_6 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=14.39 sb=4.05 sd=0
XM1_7 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=15.33 sb=3.11 sd=0
XM1_8 n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=16.27 sb=2.17 sd=0
XDpair_3 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=17.21 sb=1.23 sd=0
XDpair_4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.65 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659091 nrs=0.0659091 sa=18.15 sb=0.29 sd=0
* ROW LOAD
XDload_1 n2 vdd n2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0.29 sb=5.21 sd=0
XM3_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=1.93 sb=3.57 sd=0
XM4_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=3.57 sb=1.93 sd=0
XDload_2 n1 vdd n1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=5.21 sb=0.29 sd=0
* ROW SINK
XDsink_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=0.29 sb=18.07 sd=0
XM7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=2.83 sb=15.53 sd=0
XM7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=5.37 sb=12.99 sd=0
XM6_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=7.91 sb=10.45 sd=0
XM6_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=10.45 sb=7.91 sd=0
XM7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=12.99 sb=5.37 sd=0
XM7_4 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=15.53 sb=2.83 sd=0
XDsink_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=18.07 sb=0.29 sd=0
XDsink_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=0.29 sb=18.07 sd=0
XM6_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=2.83 sb=15.53 sd=0
XM6_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=5.37 sb=12.99 sd=0
XM7_5 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=7.91 sb=10.45 sd=0
XM7_6 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=10.45 sb=7.91 sd=0
XM7_7 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=12.99 sb=5.37 sd=0
XM7_8 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=15.53 sb=2.83 sd=0
XDsink_4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=18.07 sb=0.29 sd=0
XDsink_5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=0.29 sb=12.99 sd=0
XM7_9 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=2.83 sb=10.45 sd=0
XM7_10 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=5.37 sb=7.91 sd=0
XM7_11 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=7.91 sb=5.37 sd=0
XM7_12 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=10.45 sb=2.83 sd=0
XDsink_6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=12.99 sb=0.29 sd=0
XDsink_7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=0.29 sb=12.99 sd=0
XM7_13 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=2.83 sb=10.45 sd=0
XM7_14 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=5.37 sb=7.91 sd=0
XM5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=7.91 sb=5.37 sd=0
XM5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=10.45 sb=2.83 sd=0
XDsink_8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2.25 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.131818 nrs=0.131818 sa=12.99 sb=0.29 sd=0
* ROW DRIVER
XDdriver_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=0.29 sb=12.35 sd=0
XM8_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=1.63 sb=11.01 sd=0
XM8_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=2.97 sb=9.67 sd=0
XM8_3 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=4.31 sb=8.33 sd=0
XM8_4 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=5.65 sb=6.99 sd=0
XM8_5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=6.99 sb=5.65 sd=0
XM8_6 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=8.33 sb=4.31 sd=0
XM8_7 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=9.67 sb=2.97 sd=0
XM8_8 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=11.01 sb=1.63 sd=0
XDdriver_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=12.35 sb=0.29 sd=0
XDdriver_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=0.29 sb=11.01 sd=0
XM8_9 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=1.63 sb=9.67 sd=0
XM8_10 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=2.97 sb=8.33 sd=0
XM8_11 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=4.31 sb=6.99 sd=0
XM8_12 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=5.65 sb=5.65 sd=0
XM8_13 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=6.99 sb=4.31 sd=0
XM8_14 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=8.33 sb=2.97 sd=0
XM8_15 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=9.67 sb=1.63 sd=0
XDdriver_4 out vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=2.95 l=1.05 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nrd=0.0983051 nrs=0.0983051 sa=11.01 sb=0.29 sd=0
* PASSIVES
XCM_1 nz out sky130_fd_pr__cap_mim_m3_1 w=8.07 l=18.26
XCM_2 nz out sky130_fd_pr__cap_mim_m3_1 w=8.07 l=18.26
XRZ n1 nz vss sky130_fd_pr__res_high_po_0p35 l=16
.ends ota
