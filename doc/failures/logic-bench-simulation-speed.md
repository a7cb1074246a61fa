# Logic bench too slow in Icarus

The first RTL took 3.1 ms of Icarus time a word without the testbench's Python (a plain SystemVerilog harness, 1000 words), and the first closed-loop case about 10 ms a word in all. At that rate a start-up of about 2700 words would have cost about 27 CPU s, too close to the 30 CPU s that the lane bench can give to training.

Cause: Icarus interprets loops inside functions bit by bit, and an always_comb block runs again for every input that changes in a word. The popcounts were loops, the thermometer and PI cell decoders were loops, and the LMS engine's vote and trim logic sat in large combinational blocks fed by many registers.

Fix: popcounts use `$countones`, the decoders are shifts, the LMS votes are registered once a word, and the trim and offset loops are small continuous assignments. Instruction counts under Valgrind's callgrind for 200 words of the harness fell from 707 million, with the popcounts already on `$countones`, to 324 million, of which 58 million are start-up. The whole logic bench then took 73 to 101 CPU s on a shared machine, and `train` 13 to 16 CPU s with the Icarus build.

A first try of the restructured LMS kept its temporaries as variables inside the asynchronous-reset `always_ff` blocks. Icarus ran it, but `read_slang` in Yosys refused the design ("simple if-else pattern expected in modeling an asynchronous load on a flip-flop" and "asynchronous load value missing" for each temporary). The temporaries are now continuous assignments outside the flip-flop blocks.

Figures in this note: Icarus CPU time and callgrind instruction counts of the RTL in a plain harness, and the logic bench's CPU time, local runs on the RTL before commit d43c352 and on commits 1f28f4c, 4b3b24f and 9207fe7.
