"""Comla measurement scripts"""
