# Kick bench post-processing

.PHONY: test-kick

test-kick: | venv
	$(PYTHON) -m pytest -q tests/test_kick.py

TEST_TARGETS += test-kick
