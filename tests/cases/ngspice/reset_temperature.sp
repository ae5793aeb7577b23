* temperature lost after reset
.lib "{library}" ss
vgate gate 0 0.8
vdrain drain 0 0.3
x1 drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1
.control
set num_threads=1
option temp=-40
op
print i(vdrain)
reset
op
print i(vdrain)
.endc
.end
