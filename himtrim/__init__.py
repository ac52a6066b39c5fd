"""Himtrim measurement code"""
