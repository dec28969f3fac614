"""Shared fixtures of the bench tests."""

import pytest


@pytest.fixture
def bench_environment(tmp_path, monkeypatch, request):
    """The variables that signoff gives a command bench, with a run folder of its own.

    A test module may set BENCH_ENVIRONMENT to a dict that adds or replaces variables.
    """
    variables = {"SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typical",
                 "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                 "SIGNOFF_DIR": str(tmp_path)}
    variables.update(getattr(request.module, "BENCH_ENVIRONMENT", {}))
    for name, value in variables.items():
        monkeypatch.setenv(name, value)
    return tmp_path
