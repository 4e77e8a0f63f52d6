* The cells of bench model_stats
