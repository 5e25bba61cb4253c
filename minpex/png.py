import numpy as np


def save(figure, path, colours=64):
    """A matplotlib figure as a palette PNG, which keeps a plot small enough to commit."""
    from PIL import Image

    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colours).save(path, optimize=True)
