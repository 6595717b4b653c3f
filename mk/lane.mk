# LANE
# make lane runs the sign-off's own lane bench at one corner through `signoff sim`, which
# extracts the drawn blocks from their layouts: characterisation, training of the logic on the
# model, then the whole transistor lane at the codes that the logic found. The bench's steps are
# shown from its log as they come, and its figures and signoff's reading of the rows at the end.
# The target fails when the bench does not finish (it prints cpu_seconds last), not on a row.
LANE_OUT = build/signoff/lane-$(CORNER)
LANE_LOG = $(LANE_OUT)/spec/lane/$(CORNER)/command.log
FIGURE_LINE = ^[a-z][a-z0-9_]* = [-+0-9.a-z]+$$

.PHONY: lane lane-solver lane-codes

lane: build/deps.stamp netlists layout
	@rm -rf $(LANE_OUT) $(LANE_OUT).log && mkdir -p $(LANE_OUT)
	@echo "lane at $(CORNER): signoff sim signoff/nowdq.toml lane, bench log $(LANE_LOG)"
	@signoff sim signoff/nowdq.toml lane --corner $(CORNER) --out $(LANE_OUT) > $(LANE_OUT).log 2>&1 & \
	sim=$$!; \
	tail -F -n +1 --pid=$$sim $(LANE_LOG) 2>/dev/null | grep --line-buffered -v -E '$(FIGURE_LINE)'; \
	wait $$sim; \
	echo; echo "LANE FIGURES AT $(CORNER) ($(LANE_LOG))"; \
	grep -E '$(FIGURE_LINE)' $(LANE_LOG); \
	echo; cat $(LANE_OUT).log; \
	grep -q '^cpu_seconds = ' $(LANE_LOG) && ! grep -q 'command of bench lane' $(LANE_OUT).log

# SOLVER CHECK
# The lane's read burst alone at the timing setting of nowdq/decks.py and at half its tolerance
# and maximum step, two ngspice runs side by side at slow (about 1,450 CPU s). The page is
# written either way, and the target fails when a timing figure moves by 2 ps or more.
SOLVER_CODES ?= dcc_tx=56,dcc_rx=68,pi=129,vref_even=61,vref_odd=61
SOLVER_APERTURE_PS ?= 48

lane-solver: build/deps.stamp netlists
	$(PYTHON) -m nowdq.lane --corner slow --codes $(SOLVER_CODES) --aperture-ps $(SOLVER_APERTURE_PS) \
		--solver-check doc/results/lane_solver.md

# CODE STEPS
# Whole lanes at typical at the trained codes and with each code one step either side, eleven
# lanes of 2,000 to 2,600 CPU s, CODE_JOBS ngspice runs at a time, with the drawn blocks extracted as
# the sign-off extracts them. A recorded run outside CI: give the codes, for example
# CODES=dcc_tx=54,dcc_rx=62,pi=81,vref_even=67,vref_odd=67. The slicer's aperture comes from the
# characterisation that `make lane` wrote at typical, or from APERTURE_PS.
CODES ?=
APERTURE_PS ?=
CODE_JOBS ?= 2
CHARACTERISATION ?= build/signoff/lane-typical/spec/lane/typical/characterisation.json

lane-codes: build/deps.stamp netlists layout
	@test -n "$(CODES)" || { echo "lane-codes needs CODES=dcc_tx=N,dcc_rx=N,pi=N,vref_even=N,vref_odd=N"; exit 1; }
	@test -n "$(APERTURE_PS)" -o -f "$(CHARACTERISATION)" || \
		{ echo "lane-codes needs APERTURE_PS=A or the record $(CHARACTERISATION) (make lane)"; exit 1; }
	signoff extract signoff/nowdq.toml --out build/signoff/extract --to build/extracted
	cat $(DRAWN:%=build/extracted/%.spice) > build/extracted/drawn.spice
	$(PYTHON) -m nowdq.lane --corner typical --codes $(CODES) \
		$(if $(APERTURE_PS),--aperture-ps $(APERTURE_PS),--characterisation $(CHARACTERISATION)) \
		--netlist build/extracted/drawn.spice --jobs $(CODE_JOBS) --code-steps doc/results/lane_codes.md
