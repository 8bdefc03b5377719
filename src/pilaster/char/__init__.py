"""Characterisation of simulated blocks"""
