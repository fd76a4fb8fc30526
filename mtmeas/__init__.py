"""Measurements on mirrortrim simulation results."""
