.subckt mon_prescaler in out vdd vss

* toggle stage 1
xtoggle1_1pa toggle1_top toggle1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ toggles at 2.2 GHz at ff
xtoggle1_1pk toggle1_first in toggle1_top vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the data pmos
xtoggle1_1n toggle1_first toggle1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single device
xtoggle1_2p toggle1_second in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ precharge within the low phase
xtoggle1_2na toggle1_second toggle1_first toggle1_foot vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ falls ahead of the third stage
xtoggle1_2nk toggle1_foot in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ falls ahead of the third stage
xtoggle1_3p toggle1_b toggle1_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the next clock inverter
xtoggle1_3nk toggle1_b in toggle1_hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weaker than the second stage
xtoggle1_3na toggle1_hold toggle1_second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weaker than the second stage
xtoggle1_out_p clock2 toggle1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocks the next stage
xtoggle1_out_n clock2 toggle1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocks the next stage

* toggle stage 2
xtoggle2_1pa toggle2_top toggle2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half rate
xtoggle2_1pk toggle2_first clock2 toggle2_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the data pmos
xtoggle2_1n toggle2_first toggle2_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ single device
xtoggle2_2p toggle2_second clock2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within the low phase
xtoggle2_2na toggle2_second toggle2_first toggle2_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls ahead of the third stage
xtoggle2_2nk toggle2_foot clock2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls ahead of the third stage
xtoggle2_3p toggle2_b toggle2_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the next clock inverter
xtoggle2_3nk toggle2_b clock2 toggle2_hold vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ weaker than the second stage
xtoggle2_3na toggle2_hold toggle2_second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ weaker than the second stage
xtoggle2_out_p clock3 toggle2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ clocks the next stage
xtoggle2_out_n clock3 toggle2_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ clocks the next stage

* toggle stage 3
xtoggle3_1pa toggle3_top toggle3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ quarter rate, near minimum
xtoggle3_1pk toggle3_first clock3 toggle3_top vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the data pmos
xtoggle3_1n toggle3_first toggle3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single device
xtoggle3_2p toggle3_second clock3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ precharge within the low phase
xtoggle3_2na toggle3_second toggle3_first toggle3_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ falls ahead of the third stage
xtoggle3_2nk toggle3_foot clock3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ falls ahead of the third stage
xtoggle3_3p toggle3_b toggle3_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the next clock inverter
xtoggle3_3nk toggle3_b clock3 toggle3_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker than the second stage
xtoggle3_3na toggle3_hold toggle3_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker than the second stage
xtoggle3_out_p clock4 toggle3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clocks the next stage
xtoggle3_out_n clock4 toggle3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clocks the next stage

* toggle stage 4
xtoggle4_1pa toggle4_top toggle4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ eighth rate, near minimum
xtoggle4_1pk toggle4_first clock4 toggle4_top vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the data pmos
xtoggle4_1n toggle4_first toggle4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ single device
xtoggle4_2p toggle4_second clock4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ precharge within the low phase
xtoggle4_2na toggle4_second toggle4_first toggle4_foot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ falls ahead of the third stage
xtoggle4_2nk toggle4_foot clock4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ falls ahead of the third stage
xtoggle4_3p toggle4_b toggle4_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the next clock inverter
xtoggle4_3nk toggle4_b clock4 toggle4_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker than the second stage
xtoggle4_3na toggle4_hold toggle4_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weaker than the second stage
xtoggle4_out_p out toggle4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output to the logic
xtoggle4_out_n out toggle4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output to the logic

* estimated wire loads
cw_in in vss 2f
cw_clock2 clock2 vss 1.5f
cw_clock3 clock3 vss 1.5f
cw_clock4 clock4 vss 1.5f
cw_out out vss 5f

.ends mon_prescaler
