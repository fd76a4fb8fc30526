# Calibration logic: bench, reset test and flow

.PHONY: logic-reset logic-bench logic-flow logic-mutants

logic-reset: | build
	python3 -m mtmeas.logic reset --out build/logic_reset

logic-bench: | build
	python3 -m mtmeas.logic bench --out build/logic_bench

logic-flow: | build
	flow/run.sh build/logic_flow

# Each deliberate bug in tests/logic/mutants must make the bench report failures
logic-mutants: | build
	python3 -m mtmeas.logic mutants --out build/logic_mutants
