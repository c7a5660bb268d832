# Sequencer flow

.PHONY: flow

# Run the stock flow and time the routed sequencer
flow:
	bash flow/run.sh
