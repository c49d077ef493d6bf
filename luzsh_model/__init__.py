"""Behavioural model of the Luzsh mixer, built by Verilator, and its runner."""

from .verilated import BINARY, ModelError, run_model
