"""S-parameter bench figures"""

import sys

from vilmar.measure.post import main
from vilmar.measure.sparams import measure_models, worse


def worse_of_both(folder):
    results = measure_models(folder)
    values, sources = worse(results)

    # name the model on stderr, because every line on stdout must be a figure
    for name, models in sources.items():
        each = ", ".join(f"{model} {figures[name]:.6f}" for model, figures in results.items())
        print(f"sp: {name} from the {' and the '.join(models)} ({each})", file=sys.stderr)
    return values


sys.exit(main("sp", worse_of_both, ".6f"))
