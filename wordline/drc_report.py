# =============================================================================
# drc_report.py  Item counts of a KLayout DRC report
# =============================================================================

import xml.etree.ElementTree as ElementTree


class DrcReportError(Exception):
    pass


def category_name(text):
    return (text or "").strip().strip("'")


def item_counts(path):
    """Items of each rule in a KLayout report database, rules with none included."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DrcReportError(f"cannot read {path}: {error}") from error
    if root.tag != "report-database":
        raise DrcReportError(f"{path} is not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise DrcReportError(f"{path} has no categories or no items section")

    counts = {}
    for category in categories.iter("category"):
        name = category_name(category.findtext("name"))
        if not name:
            raise DrcReportError(f"{path} has a category without a name")
        counts.setdefault(name, 0)
    for item in items.findall("item"):
        name = category_name(item.findtext("category"))
        if name not in counts:
            raise DrcReportError(f"{path} has an item of unknown rule '{name}'")
        counts[name] += 1
    return counts


def failing(counts, prefix):
    """Rules under prefix that hold items, with their counts."""
    # A report without the rules means that they did not run, not that they passed.
    if not any(rule.startswith(prefix) for rule in counts):
        raise DrcReportError(f"the report holds no rule {prefix}")
    return {rule: number for rule, number in sorted(counts.items())
            if rule.startswith(prefix) and number > 0}
