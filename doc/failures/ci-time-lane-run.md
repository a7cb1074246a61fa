# CI over its 45 minutes after the shorter lane run

The last full CI run took 90 minutes on 8 cores (`.ci/run` on a clean clone of commit d92cdaa), against a budget of 45. The lane bench was the largest item, 2572 to 2885 CPU s a corner on the extracted core (run E3 of `doc/datasheet.md`), and the two configurations ran one after the other.

First attempt, commits 5420683 and 1f14fd4: the lane transient was cut from 250 to 169 bits and its solver settings loosened, and `make test` now runs both configurations at once. At tt and ss_cold the lane bench took 1432 and 1420 CPU s with every row held (runs N of `doc/lane-cpu.md`). Booked run by run, the two configurations now come to about 455 CPU minutes against about 555, and `make test` should take about 68 minutes on 8 cores against an expected 85 for the old booking. CI itself was not run on these commits.

The cause is the rest of the booking. The two faults rerun the model bench at every corner after all the rows (70 CPU minutes), `tap1` runs 25 times (88), `pi_step` takes about 15 CPU minutes a corner (62), and the lane's block decks cost 386 and 465 CPU s at ff_hot and ff_cold, where the whole lane bench should come to about 1510 and 1640 CPU s, over its 1500 (estimated from run E3, not run). `doc/lane-cpu.md` lists what each of these would need. With the CDR fault aimed at `logic_bench`, `tap1` and `pi_step` at half their time and the trim-sign fault on a bench of about a minute, the same count gives about 46 minutes.
