"""Napel measurement code."""
