"""Measurement code for the lagrailwatch brown-out and power-on-reset macro."""
