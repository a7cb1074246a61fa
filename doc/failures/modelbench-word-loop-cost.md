# Model bench word loop too slow

The model bench needs about 65,000 words of the logic closed around the model, and the first measurements of the word loop gave 4.3 to 5.1 CPU ms a word. A start-up of 2714 words at +100 ppm took 13.8 CPU s in Icarus and 11.8 CPU s in Verilator, of which the model's sample path was about 1.3 ms a word. At that rate the drift run and the eye scan would have needed about 5 CPU minutes a corner against the 4 that the bench can give them.

Cause: three costs outside the model and the RTL. Reading the wires, `LogicArray.is_resolvable` built one `Logic` object for each of the 165 bits every word (448,000 objects in the start-up). cocotb ran pytest's assertion rewriting over about 180 imported modules at the start of every case, 1.5 to 3 CPU s each time. And NumPy's OpenBLAS ran the statistical eye's matrix products on several threads inside the simulator's Python, so a drift session of 4001 words used 31.3 CPU s for 23.5 s of wall time.

Fix: the word loop reads the vector's text and converts it once (`resolved` in `logic/tb/logicbench.py`), the runner sets `COCOTB_REWRITE_ASSERTION_FILES` empty because the cases keep their own check records, and both the runner and the model bench hold OpenBLAS to one thread. The same start-up then took 8.1 CPU s in Icarus and 6.4 CPU s in Verilator with the same codes and step words, the logic and cocotb alone cost 0.48 ms a word in Icarus with a plant that returns zeros, and the drift session took 22.9 CPU s. The logic bench went from 73 to 101 CPU s to 62.8 CPU s with `failures = 0`.

Verilator is not used. Its build took 38 to 51 CPU s (with and without C++ optimisation), and a bench may keep no build between corners. Against the 39 to 58 CPU s that its 0.6 to 0.9 ms a word would save over the bench's 65,000 words, it would gain at most about 20 CPU s a corner, for a second simulator build to keep.

Figures in this note: CPU times of local runs of `runner.train`, of single model bench cases and of `signoff sim signoff/nipe.toml logic` on the working tree of commit 5489b4b before and after commit 16f8982, on a machine shared with other work (model).
