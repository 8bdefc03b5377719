"""Committed device sizes"""
