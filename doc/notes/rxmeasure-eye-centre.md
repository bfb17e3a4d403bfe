# Eye centre on an open, settling eye

The eye's centre was first taken as its tallest phase. On the lane's open eyes the height is nearly flat across the bit and still rising at its end, so the centre wandered between runs (0, 0.75 and 0.96 UI at three corners). The data clock's offset from it then read 0.49 UI at ss on a run with no errors. The centre is now the middle of the opening at zero around the tallest phase, and the height is read there. A first-order eye with a DC offset is the known answer in the tests, because its tallest phase sits at the end of the bit while the middle of its opening lies (tau ln4 + UI + tau ln(4/3))/2 after the boundary. The old rule fails that case and the new one passes it.
