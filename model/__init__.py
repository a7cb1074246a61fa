"""Nipe statistical model: channel, pulse responses, statistical eye and reference adaptation."""
