* mixer: eight switches on the shared LNA node, 25% phases
.subckt mixer rfp rfn g0 g90 g180 g270 bip bin bqp bqn vss

* Every switch is two 8 um fingers with the shared-node diffusion between them, which halves
* its junction on the shared node. At 16 um a switch is about 85 ohm at typical, and the four
* switches on each side put about 80 fF on the shared node. Wider switches cost more RF gain
* through that capacitance than they win in the division into R1.

* I, phase 0 straight, phase 180 crossed
xs0pa rfp g0 bip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs0pb rfp g0 bip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs0na rfn g0 bin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs0nb rfn g0 bin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs180pa rfp g180 bin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs180pb rfp g180 bin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs180na rfn g180 bip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs180nb rfn g180 bip vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58

* Q, phase 90 straight, phase 270 crossed
xs90pa rfp g90 bqp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs90pb rfp g90 bqp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs90na rfn g90 bqn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs90nb rfn g90 bqn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs270pa rfp g270 bqn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs270pb rfp g270 bqn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs270na rfn g270 bqp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
xs270nb rfn g270 bqp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.29 ps=16.58
.ends mixer
