* Precharge near the regulated state, shared by the regulation bench and the
* accuracy bench's regulation deck, because a start-up to regulation would
* cost three times the simulated time of their windows: VOUT a little below
* its threshold and every pump node at the mean of its value at the start of
* a cycle, both phases low, over 10 to 20 us of regulation at tt_027C_1v80 and
* ss_n20C_1v65 on the extracted core.
.ic v(vout)=5.42
+ v(xdut.xcore.na1)=1.19 v(xdut.xcore.na2)=1.69 v(xdut.xcore.na3)=2.62 v(xdut.xcore.na4)=3.02 v(xdut.xcore.na5)=3.91
+ v(xdut.xcore.na6)=4.13 v(xdut.xcore.na7)=4.97 v(xdut.xcore.na8)=4.89 v(xdut.xcore.na9)=5.50 v(xdut.xcore.na10)=5.09
+ v(xdut.xcore.nb1)=1.18 v(xdut.xcore.nb2)=1.68 v(xdut.xcore.nb3)=2.70 v(xdut.xcore.nb4)=3.05 v(xdut.xcore.nb5)=4.04
+ v(xdut.xcore.nb6)=4.18 v(xdut.xcore.nb7)=5.13 v(xdut.xcore.nb8)=4.91 v(xdut.xcore.nb9)=5.56 v(xdut.xcore.nb10)=5.04
