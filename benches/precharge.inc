* Precharge near the regulated state, shared by the regulation bench and the
* accuracy bench's regulation deck, because a start-up to regulation would
* cost three times the simulated time of their windows: VOUT a little below
* its threshold and every ladder node at the mean of its value at the start
* of a pumping cycle in regulation at tt_027C_1v80 and ss_n20C_1v65 (branch A,
* regulation runs with the nodes saved). Odd and even nodes differ because
* one phase has just pushed. Both branches start the same way.
.ic v(vout)=5.42
+ v(xdut.xcore.xladdera.n1)=1.17 v(xdut.xcore.xladdera.n2)=3.19 v(xdut.xcore.xladdera.n3)=2.66 v(xdut.xcore.xladdera.n4)=4.49
+ v(xdut.xcore.xladdera.n5)=3.97 v(xdut.xcore.xladdera.n6)=5.55 v(xdut.xcore.xladdera.n7)=5.04 v(xdut.xcore.xladdera.n8)=6.22
+ v(xdut.xcore.xladdera.n9)=5.73 v(xdut.xcore.xladdera.n10)=5.94
+ v(xdut.xcore.xladderb.n1)=1.17 v(xdut.xcore.xladderb.n2)=3.19 v(xdut.xcore.xladderb.n3)=2.66 v(xdut.xcore.xladderb.n4)=4.49
+ v(xdut.xcore.xladderb.n5)=3.97 v(xdut.xcore.xladderb.n6)=5.55 v(xdut.xcore.xladderb.n7)=5.04 v(xdut.xcore.xladderb.n8)=6.22
+ v(xdut.xcore.xladderb.n9)=5.73 v(xdut.xcore.xladderb.n10)=5.94
