"""Measurement code of the harka power amplifier."""
