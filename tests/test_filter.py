"""The filter's measurement keeps each swept setting, so a search never sweeps one twice."""
from types import SimpleNamespace

from lanvara.filter import Filter
from lanvara.trim import Setting


class Context:
    vdd = 1.2

    def __init__(self):
        self.notes = []

    def note(self, text):
        self.notes.append(text)


def test_setting_swept_once():
    swept = []
    filter_ = Filter(Context())

    def sweep(settings):
        swept.extend(settings)
        return [SimpleNamespace(f0=2.4e9 + s.code * 1e6, q=20.0, q_fit=20.0) for s in settings]

    filter_.sweep = sweep
    a, b = Setting(3, 0.25, 31), Setting(3, 0.25, 32)
    first = filter_.measure([a, b, a])
    second = filter_.measure([b, Setting(3, 0.25, 33)])
    assert swept == [a, b, Setting(3, 0.25, 33)]
    assert first[0] is first[2] and second[0] is first[1]
    assert sum("(kept)" in n for n in filter_.context.notes) == 1
