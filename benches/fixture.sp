.subckt pin_driver source pin rail vss
Rsource source input 1k
Cinput input vss 2f
xbuffer input vss vss rail rail pin sky130_fd_sc_hd__buf_2
.ends pin_driver

.subckt output_load pin rail vss
xbuffer pin vss vss rail rail sensed sky130_fd_sc_hd__buf_2
Cload pin vss 20f
Csensed sensed vss 2f
.ends output_load

.subckt sensed_output_load pin sensed rail vss
xbuffer pin vss vss rail rail sensed sky130_fd_sc_hd__buf_2
Cload pin vss 20f
Csensed sensed vss 2f
.ends sensed_output_load
