# Logic bench cases that tested the bench

## Repeated checker words

The first PRBS7 checker bench counted 5 to 19 errors for a single flipped bit in its Icarus run (`tests/test_rtl.sh`). Its count task waited for a falling clock edge without presenting a new word, so the checker saw one word twice and the stream slipped by 16 bits. The bench now presents a new word at every falling edge from one process, and the tasks only plan the flips of the next word. Every flip case then counted exactly its flipped bits.

## Edge between words

The first case for the edge between words drove alternating words of zeros and ones, but gave both kinds of word the same edge bit 15. Half the boundary edges then voted early and half late, and the code did not move. Each word now carries the edge 15 that matches its own data, so all boundary votes agree. With the deferred edge taken from the current word instead of the held one, both boundary cases fail, which shows that they check the pairing.

## Race in the gearbox

A copy of the gearbox that loads its pair on every falling edge of ck4 passes with coincident edges, because the simulator updates every flop after all of them have sampled. It fails as soon as ck8 comes 1 ps late, where the word takes the half-word captured at that edge. The gearbox bench therefore runs skews of both signs as well as both orders of coincident edges.
