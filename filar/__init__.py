"""FILAR-TWIN model, measurement and bench commands"""
