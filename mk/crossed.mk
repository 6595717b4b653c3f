# CROSSED CORNERS
# Every block bench at the crossings of the locked corners, two ngspice runs at a time. A run
# whose deck, netlists and header are unchanged since its record in build/ was written is not
# repeated. python3 -m nowdq.crossed --locked runs the locked corners as well, and the page
# shows their columns wherever such runs exist. The page is written even when a run fails,
# and the target then fails.
.PHONY: crossed
crossed: build/deps.stamp netlists
	$(PYTHON) -m nowdq.crossed --jobs 2 --reuse --out doc/results/crossed_corners.md
