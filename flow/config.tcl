# Block flow parameters

set utilization 40
set aspect_ratio 0.5
set core_space 6.3
set density 0.6
set seed 42
set route_iterations 64

# supply ring, um
set ring_width 0.96
set ring_spacing 0.48
set ring_offset 0.48
