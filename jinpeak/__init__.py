"""Jinpeak channel measurement code"""
