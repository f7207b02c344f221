ctle stand-in, a passive shelf and one pole for each code
* 0.6 V differential at the pads, and the shelf sees their difference alone

vsp0 inp0 0 dc 0.9 ac 0.3
vsn0 inn0 0 dc 0.9 ac 0.3 180
esense0 sense0 0 inp0 inn0 1
rzero0 sense0 shelf0 {r1_0}
czero0 sense0 shelf0 {c1_0}
rload0 shelf0 0 {r2_0}
ebuffer0 buffer0 0 shelf0 0 {g_0}
rpole0 buffer0 pole0 {r3_0}
cpole0 pole0 0 {c3_0}
eoutp0 outp0 0 pole0 0 0.5
eoutn0 outn0 0 pole0 0 -0.5

vsp1 inp1 0 dc 0.9 ac 0.3
vsn1 inn1 0 dc 0.9 ac 0.3 180
esense1 sense1 0 inp1 inn1 1
rzero1 sense1 shelf1 {r1_1}
czero1 sense1 shelf1 {c1_1}
rload1 shelf1 0 {r2_1}
ebuffer1 buffer1 0 shelf1 0 {g_1}
rpole1 buffer1 pole1 {r3_1}
cpole1 pole1 0 {c3_1}
eoutp1 outp1 0 pole1 0 0.5
eoutn1 outn1 0 pole1 0 -0.5

vsp2 inp2 0 dc 0.9 ac 0.3
vsn2 inn2 0 dc 0.9 ac 0.3 180
esense2 sense2 0 inp2 inn2 1
rzero2 sense2 shelf2 {r1_2}
czero2 sense2 shelf2 {c1_2}
rload2 shelf2 0 {r2_2}
ebuffer2 buffer2 0 shelf2 0 {g_2}
rpole2 buffer2 pole2 {r3_2}
cpole2 pole2 0 {c3_2}
eoutp2 outp2 0 pole2 0 0.5
eoutn2 outn2 0 pole2 0 -0.5

vsp3 inp3 0 dc 0.9 ac 0.3
vsn3 inn3 0 dc 0.9 ac 0.3 180
esense3 sense3 0 inp3 inn3 1
rzero3 sense3 shelf3 {r1_3}
czero3 sense3 shelf3 {c1_3}
rload3 shelf3 0 {r2_3}
ebuffer3 buffer3 0 shelf3 0 {g_3}
rpole3 buffer3 pole3 {r3_3}
cpole3 pole3 0 {c3_3}
eoutp3 outp3 0 pole3 0 0.5
eoutn3 outn3 0 pole3 0 -0.5
