* read stack of one row, shared by the review decks
* Each internal diffusion is drawn separately and contacted, 0.42 um wide and 0.29 um long.
.param diffusion_area={0.42*0.29} diffusion_perimeter={2*(0.42+0.29)}

.subckt read_row rbl gate_upper gate_lower upper_length=1 lower_length=0.15
xupper rbl gate_upper node 0 sky130_fd_pr__nfet_01v8 w=0.42 l={upper_length}
+ ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
xlower node gate_lower 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={lower_length}
+ ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
cwire node 0 0.2f
.ends
