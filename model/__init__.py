"""Equation model of the dual-band LNA"""
