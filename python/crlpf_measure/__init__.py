"""Measurement code of the crlpf benches."""
