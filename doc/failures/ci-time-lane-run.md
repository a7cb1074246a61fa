# CI over its 45 minutes after the shorter lane run

The last full CI run took 90 minutes on 8 cores (`.ci/run` on a clean clone of commit d92cdaa), against a budget of 45. The lane bench was the largest item, 2572 to 2885 CPU s a corner on the extracted core (run E3 of `doc/datasheet.md`), and the two configurations ran one after the other.

First attempt, commits 5420683 to 8d467f4: the lane transient was cut from 250 to 169 bits and its solver settings loosened, and `make test` now runs both configurations at once. The lane bench took 1432, 1420 and 1433 CPU s at tt, ss_cold and ff_hot and 1689 CPU s at ff_cold, with every row held (runs N and the fast corners in `doc/lane-cpu.md`), so the lane itself is still over its 1500 CPU s at ff_cold. Booked run by run, the two configurations now come to about 456 CPU minutes against about 555, and `make test` should take about 68 minutes on 8 cores against an expected 85 for the old booking. CI itself was not run on these commits.

The cause is the rest of the booking. The two faults rerun the model bench at every corner after all the rows (70 CPU minutes), `tap1` runs 25 times (88), `pi_step` takes about 15 CPU minutes a corner (62), and the lane's block decks cost 359 and 429 CPU s at ff_hot and ff_cold. `doc/lane-cpu.md` lists what each of these would need. With the CDR fault aimed at `logic_bench`, `tap1` and `pi_step` at half their time and the trim-sign fault on a bench of about a minute, the same count gives about 46 minutes.
