"""Measurements on trimclock bench results: carrier, modes, envelope, clock edges."""
