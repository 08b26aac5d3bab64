# Stress cases

pair.spice holds one sky130_fd_pr__nfet_01v8 and one sky130_fd_pr__pfet_01v8_hvt (w=0.42 l=0.15) in the layout that Magic writes, with diffusion areas and perimeters of two such devices of the extracted dfxtp_1. It was written for tests/stress.test and is not taken from the kit.
