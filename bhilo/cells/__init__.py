"""Placement hints of the blocks"""
