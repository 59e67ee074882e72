"""Obrine's Python side: characterisation and the views written from it."""
