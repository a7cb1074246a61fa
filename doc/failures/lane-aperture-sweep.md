# Aperture sweep missed the slicer's clock at ss_cold

The lane bench at ss_cold stopped with "aperture: the decision never changed over the sweep".

Cause: the sweep put the input step from 200 ps before to 200 ps after the third bench clock edge plus a fixed allowance for the clock buffer. The buffer's delay from the bench clock is about 150 ps at the fast corners and 400 ps at ss_cold, so at ss_cold every step came before sampling.

Fix: a first run with the step held off finds the third clock edge at the slicer itself, and the sweep straddles that edge from 150 ps before to 150 ps after in 10 ps steps (`measure_aperture` in `benches/lane.py`). The sweep must now show a single change of decision. At ss_cold it gives a sampling instant 25 ps after the clock edge.

Figures in this note: schematic. The failure is from `signoff sim` of the lane at ss_cold; the 25 ps is from the lane bench's aperture decks at ss_cold, run by a local driver that gave `benches/lane.py` an ss_cold kit header and the block netlists as signoff does, and the lane at ss_cold then passed in the CI run.
