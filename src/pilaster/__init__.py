"""Matched SKY130 layout primitives"""
