"""The current-reuse LNA"""
