.PHONY: logic flow

logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh
