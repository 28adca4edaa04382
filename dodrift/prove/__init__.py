"""Proofs of the written models"""
