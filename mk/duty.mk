# DUTY BENCH ON MISMATCH
# Twenty fixed seeds of the kit's mismatch models at typical, one ngspice run at a time, about
# 45 minutes. The page is written even when a sample fails, and the target then fails.
DUTY_SAMPLES ?= 20

.PHONY: duty-mismatch
duty-mismatch: build/deps.stamp netlists
	$(PYTHON) -m nowdq.duty --corner typical --samples $(DUTY_SAMPLES) --record doc/results/duty_mismatch.md
