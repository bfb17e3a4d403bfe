# Divider word clock delay

## Slow lvt counter

The first divider used two inverters to buffer ck and two more behind each counter bit, all with nfet_01v8_lvt at 0.35 um. ck4 then rose 630 ps after dck at tt and would have been later at ss. The demultiplexer shift registers were clocked on the falling phase at that time, so their outputs changed about 700 ps after dck rose, and ck4 loaded the word almost on that edge. Each clock input now has one inverter stage, each output is buffered by one inverter from the counter bit's complement, and the shift registers run on ck1, the phase the divider counts on. ck4 now rises 517 ps after dck at tt, close to the middle of the shift registers' 1 ns stable window.

## Device choice

pfet_01v8_lvt is slower at its 0.35 um minimum length than pfet_01v8 at 0.15 um, so every pfet in the divider and the clock buffer is pfet_01v8. The nfets are nfet_01v8_lvt at 0.35 um, as the clock path requires.
