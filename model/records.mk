# Model records too long for CI
# Run from the project's root after the model bench has run at every corner:
#   make -f model/records.mk record-rate record-reset
# Each writes its result, failures too, to doc/records/ and ends non-zero on a failure.

.PHONY: record-rate record-reset

record-rate:
	python3 model/records.py rate

record-reset:
	python3 model/records.py reset
