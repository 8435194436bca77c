# ----------------------------------------------------------------------------
# deps.mk    Python packages that the build imports
# ----------------------------------------------------------------------------

PYTHON_PACKAGES := numpy gdstk matplotlib

.PHONY: python-packages

# installs only what the interpreter cannot import yet
python-packages:
	@$(PYTHON) -c 'import numpy, gdstk, matplotlib' 2>/dev/null || \
	    $(PYTHON) -m pip install -q --root-user-action=ignore $(PYTHON_PACKAGES)
